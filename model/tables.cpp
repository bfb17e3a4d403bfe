// Characterisation tables

#include "tables.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>

namespace rxmodel {

namespace {

constexpr double kCodeStepLimit = 62.5e-12;

std::string where(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line) + ": ";
}

bool is_blank(const std::string& line) {
    for (unsigned char c : line) {
        if (!std::isspace(c)) return false;
    }
    return true;
}

int whole_number(double value, int low, int high, const std::string& context) {
    if (value != std::floor(value) || value < low || value > high) {
        throw TableError(context + "expected a whole number from " + std::to_string(low) + " to "
                         + std::to_string(high));
    }
    return static_cast<int>(value);
}

// Index k of a grid frequency, or an error if it is off the grid
int grid_index(double frequency, const std::string& context) {
    const double k = frequency / kGridStep;
    const double nearest = std::round(k);
    if (std::fabs(k - nearest) > 1e-6 * nearest || nearest < 1 || nearest > kGridPoints) {
        throw TableError(context + "frequency is not on the 15.625 MHz grid from 1 to 1024");
    }
    return static_cast<int>(nearest);
}

void require_monotonic(const std::vector<double>& values, const std::string& what) {
    for (std::size_t i = 1; i < values.size(); ++i) {
        if (!(values[i] > values[i - 1])) throw TableError(what + " does not rise");
    }
}

}  // namespace

std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t columns) {
    std::ifstream input(path);
    if (!input) throw TableError("cannot open " + path);

    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (is_blank(line) || line.find_first_not_of(" \t") == line.find('#')) continue;

        // parse every field as a finite number
        std::vector<double> row;
        const char* cursor = line.c_str();
        while (true) {
            while (*cursor && std::isspace(static_cast<unsigned char>(*cursor))) ++cursor;
            if (!*cursor) break;
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(cursor, &end);
            if (end == cursor || errno == ERANGE || !std::isfinite(value)
                || (*end && !std::isspace(static_cast<unsigned char>(*end)))) {
                throw TableError(where(path, number) + "not a number");
            }
            row.push_back(value);
            cursor = end;
        }
        if (row.size() != columns) {
            throw TableError(where(path, number) + "expected " + std::to_string(columns)
                             + " fields, found " + std::to_string(row.size()));
        }
        rows.push_back(row);
    }
    if (rows.empty()) throw TableError(path + " holds no rows");
    return rows;
}

CtleAc read_ctle_ac(const std::string& path) {
    CtleAc table;
    std::array<std::vector<bool>, kBoostSettings> seen;
    for (int b = 0; b < kBoostSettings; ++b) {
        table.response[b].assign(kGridPoints, Complex());
        seen[b].assign(kGridPoints, false);
    }

    // place each row by boost and grid index
    const auto rows = read_rows(path, 4);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int boost = whole_number(rows[i][0], 0, kBoostSettings - 1, context);
        const int k = grid_index(rows[i][1], context);
        if (seen[boost][k - 1]) throw TableError(context + "repeats a boost and frequency");
        seen[boost][k - 1] = true;
        table.response[boost][k - 1] = Complex(rows[i][2], rows[i][3]);
    }

    // every boost needs the whole grid
    for (int b = 0; b < kBoostSettings; ++b) {
        for (int k = 0; k < kGridPoints; ++k) {
            if (!seen[b][k]) {
                throw TableError(path + ": boost " + std::to_string(b) + " lacks "
                                 + std::to_string((k + 1) * kGridStep / 1e6) + " MHz");
            }
        }
    }
    return table;
}

TermZin read_term_zin(const std::string& path) {
    TermZin table;
    table.impedance.assign(kGridPoints, Complex());
    std::vector<bool> seen(kGridPoints, false);
    const auto rows = read_rows(path, 3);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int k = grid_index(rows[i][0], context);
        if (seen[k - 1]) throw TableError(context + "repeats a frequency");
        seen[k - 1] = true;
        table.impedance[k - 1] = Complex(rows[i][1], rows[i][2]);
        if (!(table.impedance[k - 1].real() > 0)) {
            throw TableError(context + "input resistance is not positive");
        }
    }
    for (int k = 0; k < kGridPoints; ++k) {
        if (!seen[k]) throw TableError(path + ": lacks grid point " + std::to_string(k + 1));
    }
    return table;
}

CtleDc read_ctle_dc(const std::string& path) {
    CtleDc table;
    const auto rows = read_rows(path, 3);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int mode = whole_number(rows[i][0], 0, 1, context);
        auto& input = mode ? table.input_long : table.input_short;
        auto& output = mode ? table.output_long : table.output_short;
        input.push_back(rows[i][1] * 1e-3);
        output.push_back(rows[i][2] * 1e-3);
    }

    // each mode must span zero with a rising input and a rising transfer
    for (int mode = 0; mode < 2; ++mode) {
        const std::string name = path + (mode ? ": long mode" : ": short mode");
        const auto& input = mode ? table.input_long : table.input_short;
        const auto& output = mode ? table.output_long : table.output_short;
        if (input.size() < 3) throw TableError(name + " has fewer than three points");
        require_monotonic(input, name + " input");
        if (!(input.front() < 0 && input.back() > 0)) throw TableError(name + " does not span zero");
        require_monotonic(output, name + " output");
    }
    return table;
}

SlicerData read_slicers(const std::string& path) {
    SlicerData table;
    std::array<bool, kSlicers> seen{};
    const auto rows = read_rows(path, 3);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int slicer = whole_number(rows[i][0], 0, kSlicers - 1, context);
        if (seen[slicer]) throw TableError(context + "repeats slicer " + std::to_string(slicer));
        seen[slicer] = true;
        table.offset[slicer] = rows[i][1] * 1e-3;
        table.aperture[slicer] = rows[i][2] * 1e-12;
    }
    for (int s = 0; s < kSlicers; ++s) {
        if (!seen[s]) throw TableError(path + ": lacks slicer " + std::to_string(s));
    }
    return table;
}

double TrimData::at(Slicer slicer, int code) const {
    const std::vector<int>& swept = codes[slicer];
    const std::vector<double>& value = shift[slicer];
    if (code < -kLargestCode || code > kLargestCode || swept.empty()) {
        throw std::out_of_range("trim code " + std::to_string(code) + " outside the swept range");
    }
    std::size_t i = 1;
    while (i + 1 < swept.size() && swept[i] < code) ++i;
    const double fraction = static_cast<double>(code - swept[i - 1]) / (swept[i] - swept[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

TrimData read_trim(const std::string& path) {
    TrimData table;
    const auto rows = read_rows(path, 3);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int slicer = whole_number(rows[i][0], 0, kSlicers - 1, context);
        const int code = whole_number(rows[i][1], -TrimData::kLargestCode, TrimData::kLargestCode, context);
        if (!table.codes[slicer].empty() && code <= table.codes[slicer].back()) {
            throw TableError(context + "codes of a slicer must rise");
        }
        table.codes[slicer].push_back(code);
        table.shift[slicer].push_back(rows[i][2] * 1e-3);
    }

    // every slicer needs both ends and code 0, and a threshold that rises with the code
    for (int s = 0; s < kSlicers; ++s) {
        const std::string name = path + ": slicer " + std::to_string(s);
        const std::vector<int>& swept = table.codes[s];
        if (swept.empty()) throw TableError(name + " is missing");
        if (swept.front() != -TrimData::kLargestCode || swept.back() != TrimData::kLargestCode) {
            throw TableError(name + " does not reach codes -31 and +31");
        }
        const auto zero = std::find(swept.begin(), swept.end(), 0);
        if (zero == swept.end() || table.shift[s][static_cast<std::size_t>(zero - swept.begin())] != 0) {
            throw TableError(name + " lacks code 0 at zero shift");
        }
        require_monotonic(table.shift[s], name + " shift");
    }
    return table;
}

SampleInstants read_sample_instants(const std::string& path) {
    SampleInstants table;
    std::array<bool, kCodes> seen{};
    const auto rows = read_rows(path, 5);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string context = path + " row " + std::to_string(i + 1) + ": ";
        const int code = whole_number(rows[i][0], 0, kCodes - 1, context);
        if (seen[code]) throw TableError(context + "repeats code " + std::to_string(code));
        seen[code] = true;
        for (int s = 0; s < kSlicers; ++s) table.instant[code][s] = rows[i][1 + s] * 1e-12;
    }
    for (int c = 0; c < kCodes; ++c) {
        if (!seen[c]) throw TableError(path + ": lacks code " + std::to_string(c));
    }

    // Check every step, including 63 to 0 taken as t(0) + 1 ns, since a table folded
    // into one period would make three streams slip 2 UI at their folds.
    static const char* names[kSlicers] = {"t_sd0", "t_sd1", "t_se0", "t_se1"};
    for (int s = 0; s < kSlicers; ++s) {
        for (int c = 0; c < kCodes; ++c) {
            const double next = c + 1 < kCodes ? table.instant[c + 1][s] : table.instant[0][s] + 1e-9;
            const double step = next - table.instant[c][s];
            if (!(step > 0 && step < kCodeStepLimit)) {
                throw TableError(path + ": " + names[s] + " steps by "
                                 + std::to_string(step * 1e12) + " ps from code "
                                 + std::to_string(c) + ", so the table is not unwrapped");
            }
        }
    }
    return table;
}

Characterisation read_characterisation(const std::string& folder) {
    Characterisation data;
    data.folder = folder;
    data.ctle_ac = read_ctle_ac(folder + "/ctle_ac.txt");
    data.term_zin = read_term_zin(folder + "/term_zin.txt");
    data.ctle_dc = read_ctle_dc(folder + "/ctle_dc.txt");
    data.slicers = read_slicers(folder + "/slicers.txt");
    data.trim = read_trim(folder + "/trim.txt");
    data.instants = read_sample_instants(folder + "/sample_instants.txt");
    return data;
}

std::unique_ptr<Characterisation> load_characterisation(const std::string& folder, std::ostream& log) {
    try {
        auto data = std::make_unique<Characterisation>(read_characterisation(folder));
        log << "rxmodel: tables from " << folder << "\n";
        return data;
    } catch (const TableError& error) {
        log << "rxmodel: " << error.what() << "\n";
        return nullptr;
    }
}

}  // namespace rxmodel
