// Command-line options
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace rxmeasure {

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags);

    bool has(const std::string& name) const;
    bool flag(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;

    // Every value given for a name, with comma lists split
    std::vector<std::string> list(const std::string& name) const;

private:
    std::map<std::string, std::vector<std::string>> values_;
    std::set<std::string> flags_;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
std::vector<std::string> split(const std::string& text, char separator);

}  // namespace rxmeasure
