// Link around the Verilated logic

#include "link.h"

#include <stdexcept>
#include <utility>

#include "word_layout.h"

namespace rxmodel {

namespace {

constexpr int kHalfBits = word_layout::half_bits;
constexpr long kHalfWordLag = 5;     // d0 of the half-word loaded after dck edge m is D(2m - 10)

// The slicers give serial data bit n and then the edge between bits n and n + 1,
// so the layout must pair edge k with data k and k + 1.
constexpr bool edges_follow_their_data_bit() {
    for (int k = 0; k < word_layout::word_bits; ++k) {
        if (word_layout::edge_before[k] != k || word_layout::edge_after[k] != k + 1) return false;
    }
    return true;
}
static_assert(edges_follow_their_data_bit(), "word layout differs from the slicers' sampling order");
static_assert(2 * kHalfBits == word_layout::word_bits, "a word is two half-words");

}  // namespace

Link::Link(const Characterisation& data, const ChannelPath& path, const LinkOptions& options)
    : Link(data, std::make_shared<ChannelResponses>(data, path), options) {}

Link::Link(const Characterisation& data, std::shared_ptr<ChannelResponses> responses,
           const LinkOptions& options)
    : data_(data),
      options_(options),
      transmitter_(options.stimulus),
      receiver_(data, std::move(responses), options.receiver),
      phases_(data.instants),
      logic_(options.divider_state >= 4) {
    if (options.divider_state < 0 || options.divider_state > 7) {
        throw std::invalid_argument("divider state outside 0..7");
    }
    receiver_.set_boost(0);
}

void Link::set_data_observer(const std::function<void(const DataObservation&)>& observer) {
    observer_ = observer;
}

void Link::apply_changes(double time) {
    while (!changes_.empty() && changes_.front().time <= time) {
        code_ = changes_.front().code;
        if (changes_.front().boost != receiver_.boost()) receiver_.set_boost(changes_.front().boost);
        changes_.pop_front();
    }
}

std::uint8_t Link::half_word(const std::array<std::uint8_t, kHistory>& bits, long first_period) const {
    std::uint8_t word = 0;
    for (int j = 0; j < kHalfBits; ++j) {
        const long index = 2 * first_period + j;
        if (index >= 0 && bits[static_cast<std::size_t>(index % kHistory)]) word |= 1u << j;
    }
    return word;
}

// Slicers in time order: sd0, se0 a quarter period later, sd1, se1. While cal is high they see
// zero input, and the trim codes shift their thresholds. Otherwise the codes are left out unless
// the receiver keeps the trim, so by default every slicer keeps its untrimmed offset.
void Link::sample_period(long period) {
    static const Slicer order[kSlicers] = {kSd0, kSe0, kSd1, kSe1};
    for (Slicer slicer : order) {
        double instant = phases_.instant(slicer, code_, period);
        apply_changes(instant);
        instant = phases_.instant(slicer, code_, period);

        const long bit = 2 * period + (slicer == kSd1 || slicer == kSe1 ? 1 : 0);
        const std::size_t slot = static_cast<std::size_t>(bit % kHistory);
        const bool data_slicer = slicer == kSd0 || slicer == kSd1;
        int decision = 0;
        if (calibrating_) {
            decision = receiver_.calibration_decision(slicer, signed_trim(trim_[slicer]));
        } else {
            const Sample sample = receiver_.sample(transmitter_, slicer, instant);
            decision = sample.decision;
            if (data_slicer && observer_) observer_({bit, slicer, receiver_.threshold(slicer), sample});
        }
        (data_slicer ? data_bits_ : edge_bits_)[slot] = static_cast<std::uint8_t>(decision);
    }
}

// ck4 rises a fixed delay after every fourth dck edge and falls two edges later,
// and ck8 toggles on every falling edge of ck4
void Link::clock_period(long period, const std::function<void(const WordReport&)>& per_word) {
    const long phase = (period + options_.divider_state) % 4;
    if (phase == 0) {
        logic_.ck4_rise(half_word(data_bits_, period - kHalfWordLag),
                        half_word(edge_bits_, period - kHalfWordLag));
        return;
    }
    if (phase != 2) return;
    const bool word_edge = logic_.ck4_fall_ck8_toggle(options_.skew);

    // schedule a new code or boost from either ck8 edge, since the loop steps the code on
    // the falling one
    WordReport report;
    report.period = period;
    report.time = phases_.instant(kSd0, code_, period) - data_.slicers.aperture[kSd0];
    report.logic = logic_.outputs();
    calibrating_ = report.logic.cal;
    if (report.logic.trim != trim_) {
        trim_ = report.logic.trim;
        std::array<int, kSlicers> codes{};
        for (int s = 0; s < kSlicers; ++s) codes[s] = signed_trim(trim_[s]);
        receiver_.set_trim(codes);
    }
    if (report.logic.pi_code != wrap_code(requested_code_) || report.logic.boost != requested_boost_) {
        requested_code_ = unwrap_code(requested_code_, report.logic.pi_code);
        requested_boost_ = report.logic.boost;
        changes_.push_back({report.time + options_.ck4_delay + options_.pi_settle, requested_code_,
                            requested_boost_});
    }
    if (!word_edge) return;
    report.word = words_++;
    report.code = code_;
    if (per_word) per_word(report);
}

void Link::run_words(long count, const std::function<void(const WordReport&)>& per_word) {
    const long target = words_ + count;
    while (words_ < target) {
        sample_period(period_);
        clock_period(period_, per_word);
        ++period_;
    }
}

}  // namespace rxmodel
