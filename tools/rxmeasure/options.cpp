// Command-line options
#include "options.h"

#include "input_error.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace rxmeasure {

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
                 const std::set<std::string>& flags) {
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.size() < 3 || arg.compare(0, 2, "--") != 0)
            throw InputError("unexpected argument '" + arg + "'");
        std::string name = arg.substr(2);
        if (flags.count(name)) {
            flags_.insert(name);
        } else if (valued.count(name)) {
            if (i + 1 >= args.size())
                throw InputError("option --" + name + " needs a value");
            values_[name].push_back(args[++i]);
        } else {
            throw InputError("unknown option --" + name);
        }
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) > 0; }

bool Options::flag(const std::string& name) const { return flags_.count(name) > 0; }

std::string Options::text(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end())
        throw InputError("option --" + name + " is required");
    if (found->second.size() > 1)
        throw InputError("option --" + name + " is given more than once");
    return found->second.front();
}

double Options::number(const std::string& name) const {
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const {
    return parse_integer(text(name), "--" + name);
}

long Options::integer(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

std::vector<std::string> Options::list(const std::string& name) const {
    std::vector<std::string> items;
    auto found = values_.find(name);
    if (found == values_.end())
        return items;
    for (const std::string& value : found->second)
        for (const std::string& item : split(value, ','))
            items.push_back(item);
    return items;
}

double parse_number(const std::string& text, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw InputError(what + ": '" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string& text, const std::string& what) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || errno == ERANGE)
        throw InputError(what + ": '" + text + "' is not an integer");
    return value;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> items;
    size_t start = 0;
    while (true) {
        size_t stop = text.find(separator, start);
        std::string item = text.substr(start, stop == std::string::npos ? std::string::npos : stop - start);
        if (item.empty())
            throw InputError("empty name in list '" + text + "'");
        items.push_back(item);
        if (stop == std::string::npos)
            break;
        start = stop + 1;
    }
    return items;
}

}  // namespace rxmeasure
