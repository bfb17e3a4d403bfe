// Characterisation tables
#pragma once

#include <array>
#include <complex>
#include <memory>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace rxmodel {

using Complex = std::complex<double>;

// Any table that is missing, short or not numbers
class TableError : public std::runtime_error {
public:
    explicit TableError(const std::string& message) : std::runtime_error(message) {}
};

constexpr double kGridStep = 15.625e6;
constexpr int kGridPoints = 1024;
constexpr int kBoostSettings = 32;
constexpr int kCodes = 64;
constexpr int kSlicers = 4;

enum Slicer { kSd0 = 0, kSd1 = 1, kSe0 = 2, kSe1 = 3 };

// Response on the grid f_k = k * kGridStep, k = 1..kGridPoints, stored from index 0
struct CtleAc {
    std::array<std::vector<Complex>, kBoostSettings> response;
};

struct TermZin {
    std::vector<Complex> impedance;
};

// Differential DC transfer, long mode (top long setting) and short mode
struct CtleDc {
    std::vector<double> input_long, output_long;
    std::vector<double> input_short, output_short;
};

struct SlicerData {
    std::array<double, kSlicers> offset{};     // V, input at which the decision flips
    std::array<double, kSlicers> aperture{};   // s, after the clock's 50 % rising crossing
};

// Threshold shift of each slicer's trim code from the characterisation's sweep, interpolated
// linearly between the swept codes
struct TrimData {
    static constexpr int kLargestCode = 31;
    std::array<std::vector<int>, kSlicers> codes;
    std::array<std::vector<double>, kSlicers> shift;    // V at the slicer pins, 0 at code 0

    double at(Slicer slicer, int code) const;
};

// Absolute sampling instants from the rising edge of bench phase i0, s
struct SampleInstants {
    std::array<std::array<double, kSlicers>, kCodes> instant{};
};

struct Characterisation {
    std::string folder;
    CtleAc ctle_ac;
    TermZin term_zin;
    CtleDc ctle_dc;
    SlicerData slicers;
    TrimData trim;
    SampleInstants instants;
};

// Rows of finite numbers with exactly `columns` fields; '#' lines and blank lines are skipped
std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t columns);

CtleAc read_ctle_ac(const std::string& path);
TermZin read_term_zin(const std::string& path);
CtleDc read_ctle_dc(const std::string& path);
SlicerData read_slicers(const std::string& path);
SampleInstants read_sample_instants(const std::string& path);
TrimData read_trim(const std::string& path);

Characterisation read_characterisation(const std::string& folder);

// The tables of a folder, or null after logging why they could not be read
std::unique_ptr<Characterisation> load_characterisation(const std::string& folder, std::ostream& log);

}  // namespace rxmodel
