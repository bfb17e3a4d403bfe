// Model eye and logic checks on the transistor lane's run

#include "transistor_check.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>

#include "channel_path.h"
#include "logic.h"
#include "receiver.h"
#include "stimulus.h"
#include "tables.h"

namespace rxmodel {

namespace {

const char* kWaveUsage =
    "usage: rxmodel wave --char DIR --channel short|long --boost B --bits N --out FILE [--step S]\n";
const char* kWordsUsage = "usage: rxmodel words --in FILE\n";

constexpr long kResetHalfWords = 8;
// half-words that the two-flop reset synchronisers take to release the logic
constexpr long kReleaseHalfWords = 4;
// half-words that take the last received word through the gearbox and the checker's count
constexpr long kFlushHalfWords = 12;

bool whole(const std::string& text, long low, long high, long& value) {
    char* end = nullptr;
    value = std::strtol(text.c_str(), &end, 10);
    return !text.empty() && !*end && value >= low && value <= high;
}

bool number(const std::string& text, double& value) {
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && !*end;
}

// Eight samples written d0 first, as '0' and '1'
bool parse_byte(const std::string& text, std::uint8_t& value) {
    if (text.size() != 8) return false;
    value = 0;
    for (std::size_t k = 0; k < 8; ++k) {
        if (text[k] != '0' && text[k] != '1') return false;
        if (text[k] == '1') value |= static_cast<std::uint8_t>(1u << k);
    }
    return true;
}

}  // namespace

int run_wave(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    std::string char_folder, channel, out_path;
    long boost = -1, bits = 0;
    double step = 1e-12;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const bool has_value = i + 1 < args.size();
        if (!has_value) {
            log << kWaveUsage;
            return 2;
        }
        const std::string& value = args[++i];
        const std::string& name = args[i - 1];
        bool good = true;
        if (name == "--char") char_folder = value;
        else if (name == "--channel") channel = value;
        else if (name == "--out") out_path = value;
        else if (name == "--boost") good = whole(value, 0, kBoostSettings - 1, boost);
        else if (name == "--bits") good = whole(value, 1, 1L << 20, bits);
        else if (name == "--step") good = number(value, step) && step > 0 && step <= kUnitInterval / 10;
        else good = false;
        if (!good) {
            log << "rxmodel wave: bad option " << name << " " << value << "\n" << kWaveUsage;
            return 2;
        }
    }
    if (char_folder.empty() || out_path.empty() || boost < 0 || bits == 0 ||
        (channel != "short" && channel != "long")) {
        log << kWaveUsage;
        return 2;
    }

    // read the corner's tables
    std::unique_ptr<Characterisation> data = load_characterisation(char_folder, log);
    if (!data) return 2;

    long points = 0;
    try {
        // send the transistor bench's bits with no jitter and no frequency offset
        auto responses = std::make_shared<ChannelResponses>(*data, project_channel(channel));
        StimulusOptions stimulus;
        stimulus.bit_count = bits;
        Transmitter transmitter(stimulus);
        ReceiverOptions options;
        options.noise_rms = 0;
        options.jitter_rms = 0;
        Receiver receiver(*data, responses, options);
        receiver.set_boost(static_cast<int>(boost));

        // write the noiseless slicer input up to the end of the last bit
        std::ofstream file(out_path);
        file << "time vd\n";
        const double stop = kTxStart + static_cast<double>(bits) * kUnitInterval;
        points = static_cast<long>(stop / step) + 1;
        char line[64];
        for (long n = 0; n < points; ++n) {
            const double time = static_cast<double>(n) * step;
            std::snprintf(line, sizeof line, "%.6e %.6e\n", time, receiver.value(transmitter, time));
            file << line;
        }
        if (!file) {
            log << "rxmodel wave: cannot write " << out_path << "\n";
            return 2;
        }
        log << "rxmodel wave: " << channel << " channel, boost " << boost << ", " << bits << " bits, " << points
            << " points to " << out_path << "\n";
    } catch (const TableError& error) {
        log << "rxmodel wave: " << error.what() << "\n";
        return 2;
    }
    out << "wave_points = " << points << "\n";
    return 0;
}

int run_words(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    if (args.size() != 2 || args[0] != "--in") {
        log << kWordsUsage;
        return 2;
    }

    // read the half-words in the order the demultiplexers gave them
    std::ifstream file(args[1]);
    if (!file) {
        log << "rxmodel words: cannot read " << args[1] << "\n";
        return 2;
    }
    std::vector<std::pair<std::uint8_t, std::uint8_t>> halves;
    std::string line;
    long number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string time, data_text, edge_text, extra;
        std::uint8_t data = 0, edges = 0;
        double ignored = 0;
        if (!(fields >> time >> data_text >> edge_text) || (fields >> extra) || !number(time, ignored) ||
            !parse_byte(data_text, data) || !parse_byte(edge_text, edges)) {
            log << "rxmodel words: " << args[1] << " line " << number_of_line
                << " is not 'time d0..d7 e0..e7' with eight 0 or 1 samples each\n";
            return 2;
        }
        halves.emplace_back(data, edges);
    }
    if (halves.size() < 2) {
        log << "rxmodel words: " << args[1] << " holds fewer than two half-words\n";
        return 2;
    }

    // reset the logic with its clocks running
    Logic logic;
    logic.set_reset(true);
    for (long n = 0; n < kResetHalfWords; ++n) {
        logic.ck4_rise(0, 0);
        logic.ck4_fall_ck8_toggle(ClockSkew::kTogether);
    }
    logic.set_reset(false);

    // let each domain's synchroniser release the logic before the first word
    for (long n = 0; n < kReleaseHalfWords; ++n) {
        logic.ck4_rise(0, 0);
        logic.ck4_fall_ck8_toggle(ClockSkew::kTogether);
    }

    // hand every half-word to the gearbox and the checker
    long words = 0, locked_words = 0, first_lock = -1, lost_lock = 0;
    bool was_locked = false;
    for (const auto& [data, edges] : halves) {
        logic.ck4_rise(data, edges);
        if (!logic.ck4_fall_ck8_toggle(ClockSkew::kTogether)) continue;
        ++words;
        const bool locked = logic.outputs().prbs_lock;
        if (locked) {
            ++locked_words;
            if (first_lock < 0) first_lock = words;
        } else if (was_locked) {
            ++lost_lock;
        }
        was_locked = locked;
    }
    // Carry on with the PRBS7 that seven bits received a word before the end start, so the
    // checker's pipeline counts the last words without adding an error of its own. The seed
    // lies before the last word, so an error in that word is not carried into the flush.
    std::vector<int> received;
    for (const auto& half : halves)
        for (int bit = 0; bit < 8; ++bit) received.push_back((half.first >> bit) & 1);
    const std::size_t seed_end = received.size() > 23 ? received.size() - 16 : std::min<std::size_t>(7, received.size());
    std::uint8_t history = 0;
    for (std::size_t n = seed_end >= 7 ? seed_end - 7 : 0; n < seed_end; ++n)
        history = static_cast<std::uint8_t>(((history << 1) | received[n]) & 0x7f);
    auto next_bit = [&history]() {
        const int next = ((history >> 6) ^ (history >> 5)) & 1;
        history = static_cast<std::uint8_t>(((history << 1) | next) & 0x7f);
        return next;
    };
    for (std::size_t n = seed_end; n < received.size(); ++n) next_bit();
    for (long n = 0; n < kFlushHalfWords; ++n) {
        std::uint8_t data = 0;
        for (int bit = 0; bit < 8; ++bit) data = static_cast<std::uint8_t>(data | (next_bit() << bit));
        logic.ck4_rise(data, data);
        logic.ck4_fall_ck8_toggle(ClockSkew::kTogether);
    }
    const long errors = logic.read(kErrorCount);
    log << "rxmodel words: " << halves.size() << " half-words, " << words << " words, checker locked at word "
        << first_lock << ", " << locked_words << " words locked, " << errors << " errors\n";

    out << "checker_words = " << words << "\n";
    out << "checker_locked_words = " << locked_words << "\n";
    out << "checker_bits = " << locked_words * 16 << "\n";
    out << "checker_errors = " << errors << "\n";
    out << "checker_lost_lock = " << lost_lock << "\n";
    return 0;
}

}  // namespace rxmodel
