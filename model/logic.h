// Verilated rx_logic harness
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Vrx_logic;
class VerilatedContext;

namespace rxmodel {

struct LogicOutputs {
    int pi_code = 0;
    int boost = 0;
    bool ctle_long = false;
    int rs1 = 0, cs1 = 0, rs2 = 0, cs2 = 0;
    bool cal = false;
    std::array<int, 4> trim{};      // sd0, sd1, se0, se1 as the logic drives them
    bool prbs_lock = false;
    bool trained = false;
    bool timeout = false;
    std::uint16_t word = 0;
};

// Signed value of a trim code: bit 5 the sign, bits 4 to 0 the magnitude
constexpr int signed_trim(int code) {
    return (code & 0x20) ? -(code & 0x1f) : (code & 0x1f);
}

// rx_regs addresses
enum Register {
    kControl = 0x0,
    kManualBoost = 0x1,
    kManualCode = 0x2,
    kStatus = 0x3,
    kErrorCount = 0x4,
    kProportionalGain = 0x5,
    kIntegralGain = 0x6,
    kLockTimeout = 0x7,
    kCheckTimeout = 0x8,
    kSettleWords = 0x9,
    kQualifiedShort = 0xa,
    kQualifiedLong = 0xb,
    kTrimData = 0xc,
    kTrimEdge = 0xd,
};

// Clock order at a ck4 falling edge that coincides with a ck8 edge
enum class ClockSkew { kTogether, kCk8Late, kCk8Early };

class Logic {
public:
    explicit Logic(bool ck8_high = false);
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);

    // ck4 rises, then the demultiplexers' outputs change
    void ck4_rise(std::uint8_t data, std::uint8_t edges);

    // ck4 falls and ck8 toggles with it; true when ck8 rose
    bool ck4_fall_ck8_toggle(ClockSkew skew);

    // A write is held on the bus across the next rising edge of ck8
    void queue_write(int address, std::uint16_t value);
    bool writes_pending() const { return !writes_.empty(); }
    std::uint16_t read(int address);

    bool ck8() const;
    LogicOutputs outputs() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    std::deque<std::pair<int, std::uint16_t>> writes_;

    void settle();
};

}  // namespace rxmodel
