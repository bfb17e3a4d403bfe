// Demultiplexed bits against sent PRBS7
#include "commands.h"

#include "input_error.h"
#include "prbs.h"
#include "waveform.h"
#include "word_layout.h"

#include <algorithm>
#include <fstream>

namespace rxmeasure {

namespace {

std::string join(const std::vector<std::string>& names) {
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : ",") + name;
    return text.empty() ? "-" : text;
}

}  // namespace

void command_bits(const std::vector<std::string>& args, std::ostream& out, std::ostream& log) {
    Options options(args, {"wave", "clock", "delay", "threshold", "data", "edge", "from", "to", "seed", "words"}, {});
    std::string clock = options.text("clock");
    double delay = options.number("delay");
    double threshold = options.number("threshold");
    double from = options.number("from");
    std::vector<std::string> data = options.list("data");
    std::vector<std::string> edge = options.list("edge");
    if (data.empty())
        throw InputError("option --data is required");
    if (!edge.empty() && edge.size() != data.size())
        throw InputError("--edge must name as many columns as --data");
    if (delay < 0)
        throw InputError("--delay must not be negative");

    std::vector<std::string> wanted{clock};
    wanted.insert(wanted.end(), data.begin(), data.end());
    wanted.insert(wanted.end(), edge.begin(), edge.end());
    Waveform wave(options.text("wave"), wanted);
    log << "rxmeasure bits: " << wave.rows() << " rows from " << options.text("wave") << "\n";

    // Sample every word a fixed delay after each rising clock edge
    double to = wave.last_time() - delay;
    if (options.has("to"))
        to = std::min(to, options.number("to"));
    if (!(to > from))
        throw InputError("empty window: no room for a sample after --from");
    std::vector<double> edges = wave.rising_crossings(clock, threshold, from, to);
    if (edges.empty())
        throw InputError("clock '" + clock + "' has no rising crossing in the window");
    std::vector<int> stream, edge_stream;
    for (double t : edges) {
        for (const std::string& name : data)
            stream.push_back(wave.value(name, t + delay) > threshold ? 1 : 0);
        for (const std::string& name : edge)
            edge_stream.push_back(wave.value(name, t + delay) > threshold ? 1 : 0);
    }
    long words = static_cast<long>(edges.size());
    long checked = static_cast<long>(stream.size());

    // Write each sampled word for the logic, first column first
    if (options.has("words")) {
        std::ofstream file(options.text("words"));
        file << "# time " << join(data) << " " << join(edge) << "\n";
        size_t width = data.size();
        for (size_t w = 0; w < edges.size(); ++w) {
            file << edges[w] + delay << " ";
            for (size_t k = 0; k < width; ++k)
                file << stream[w * width + k];
            file << " ";
            for (size_t k = 0; k < edge.size(); ++k)
                file << edge_stream[w * edge.size() + k];
            file << "\n";
        }
        if (!file)
            throw InputError("cannot write " + options.text("words"));
    }

    // Align to the sent pattern by latency alone
    std::vector<int> sent = prbs7(prbs7_period, options.integer("seed", 0x7f));
    auto expected = [&](long n, long offset) { return sent[static_cast<size_t>((n + offset) % prbs7_period)]; };
    long latency = 0;
    long data_errors = checked + 1;
    for (long offset = 0; offset < prbs7_period; ++offset) {
        long errors = 0;
        for (long n = 0; n < checked; ++n)
            errors += stream[static_cast<size_t>(n)] != expected(n, offset);
        if (errors < data_errors) {
            data_errors = errors;
            latency = offset;
        }
    }

    // Score edge samples between equal, correct data bits, paired as the word layout places them
    long edge_errors = 0;
    long edge_checked = 0;
    for (long n = 0; n < static_cast<long>(edge_stream.size()); ++n) {
        long slot = n % word_layout::word_bits;
        long before = n + word_layout::edge_before[slot] - slot;
        long after = n + word_layout::edge_after[slot] - slot;
        if (before < 0 || after >= checked)
            continue;
        int here = stream[static_cast<size_t>(before)];
        int next = stream[static_cast<size_t>(after)];
        if (here != next || here != expected(before, latency) || next != expected(after, latency))
            continue;
        ++edge_checked;
        edge_errors += edge_stream[static_cast<size_t>(n)] != here;
    }

    bool aligned = words >= 2 && 4 * data_errors < checked;
    log << "rxmeasure bits: " << words << " words of " << data.size() << " bits\n";
    if (!aligned)
        log << "rxmeasure bits: no latency aligns the stream with the sent PRBS7\n";
    print_figure(out, "bit_errors", static_cast<double>(data_errors + edge_errors));
    print_figure(out, "bits_checked", static_cast<double>(checked));
    print_figure(out, "data_errors", static_cast<double>(data_errors));
    print_figure(out, "edge_errors", static_cast<double>(edge_errors));
    print_figure(out, "edge_checked", static_cast<double>(edge_checked));
    print_figure(out, "words", static_cast<double>(words));
    print_figure(out, "latency_bits", static_cast<double>(latency));
    print_figure(out, "aligned", aligned ? 1.0 : 0.0);
}

}  // namespace rxmeasure
