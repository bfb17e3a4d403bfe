// Link around the Verilated logic
//
// Link holds one lane on one channel: the transmitter (Transmitter), the pads,
// CTLE and slicers (Receiver), the PI table (PhaseTable) and rx_logic (Logic).
// Time runs in data-clock periods of the recovered clock. run_words(n, callback)
// runs until n more rising edges of ck8 have passed and calls the callback after
// each with a WordReport. set_data_observer() sees every data decision, for
// error-rate estimates. logic() gives the register bus (queue_write, read) and
// set_reset(). LinkOptions sets the stimulus, the slicers' added offset, noise and
// jitter, the divider's power-up state and the order of coincident ck4 and ck8 edges.
#pragma once

#include <array>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <vector>

#include "channel_path.h"
#include "logic.h"
#include "receiver.h"
#include "sampling.h"
#include "stimulus.h"
#include "tables.h"

namespace rxmodel {

struct LinkOptions {
    StimulusOptions stimulus;
    ReceiverOptions receiver;
    double ck4_delay = 552e-12;     // divider output after the dck edge, tt
    double pi_settle = 500e-12;     // ck8 edge to the new phase at the slicers
    ClockSkew skew = ClockSkew::kTogether;
    int divider_state = 0;          // 0..7, the count the divider powers up in
};

struct WordReport {
    long word = 0;                  // ck8 rising edges since the link started
    long period = 0;                // data-clock period of that edge
    double time = 0;                // s, of the dck edge that ck8 follows
    long code = 0;                  // unwrapped PI code in force at the slicers
    LogicOutputs logic;
};

struct DataObservation {
    long bit = 0;                   // data bit 2n (sd0) or 2n + 1 (sd1) of period n
    Slicer slicer = kSd0;
    double offset = 0;              // the slicer's threshold, V
    Sample sample;
};

class Link {
public:
    Link(const Characterisation& data, const ChannelPath& path, const LinkOptions& options);
    Link(const Characterisation& data, std::shared_ptr<ChannelResponses> responses,
         const LinkOptions& options);

    void run_words(long count, const std::function<void(const WordReport&)>& per_word = nullptr);
    void set_data_observer(const std::function<void(const DataObservation&)>& observer);

    Logic& logic() { return logic_; }
    Receiver& receiver() { return receiver_; }
    const Transmitter& transmitter() const { return transmitter_; }
    const PhaseTable& phases() const { return phases_; }
    long code() const { return code_; }
    long period() const { return period_; }
    long words() const { return words_; }

private:
    struct Change {
        double time;
        long code;
        int boost;
    };

    const Characterisation& data_;
    LinkOptions options_;
    Transmitter transmitter_;
    Receiver receiver_;
    PhaseTable phases_;
    Logic logic_;
    std::function<void(const DataObservation&)> observer_;

    long period_ = 0;
    long words_ = 0;
    long code_ = 0;                 // in force at the slicers
    long requested_code_ = 0;       // last code the logic asked for, unwrapped
    int requested_boost_ = 0;
    std::deque<Change> changes_;
    bool calibrating_ = false;      // cal and trim as the logic last drove them
    std::array<int, kSlicers> trim_{};

    // decisions of recent periods, indexed by bit number
    static constexpr long kHistory = 64;
    std::array<std::uint8_t, kHistory> data_bits_{};
    std::array<std::uint8_t, kHistory> edge_bits_{};

    void apply_changes(double time);
    void sample_period(long period);
    void clock_period(long period, const std::function<void(const WordReport&)>& per_word);
    std::uint8_t half_word(const std::array<std::uint8_t, kHistory>& bits, long first_period) const;
};

}  // namespace rxmodel
