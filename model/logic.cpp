// Verilated rx_logic harness

#include "logic.h"

#include "Vrx_logic.h"
#include "verilated.h"

namespace rxmodel {

Logic::Logic(bool ck8_high) : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(0);
    top_ = std::make_unique<Vrx_logic>(context_.get(), "rx_logic");
    top_->ck4 = 0;
    top_->ck8 = ck8_high ? 1 : 0;
    top_->rst_n = 1;
    top_->din = 0;
    top_->ein = 0;
    top_->reg_write = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    settle();
}

Logic::~Logic() {
    top_->final();
}

void Logic::settle() {
    top_->eval();
    context_->timeInc(1);
}

void Logic::set_reset(bool asserted) {
    top_->rst_n = asserted ? 0 : 1;
    settle();
}

void Logic::ck4_rise(std::uint8_t data, std::uint8_t edges) {
    top_->ck4 = 1;
    settle();
    top_->din = data;
    top_->ein = edges;
    settle();
}

bool Logic::ck4_fall_ck8_toggle(ClockSkew skew) {
    const bool rising = !top_->ck8;

    // present a queued write ahead of the rising edge
    if (rising && !writes_.empty()) {
        top_->reg_write = 1;
        top_->reg_addr = static_cast<std::uint8_t>(writes_.front().first);
        top_->reg_wdata = writes_.front().second;
        writes_.pop_front();
        settle();
    }

    // toggle the clocks in the chosen order
    if (skew == ClockSkew::kCk8Early) {
        top_->ck8 = rising;
        settle();
    }
    top_->ck4 = 0;
    if (skew == ClockSkew::kTogether) top_->ck8 = rising;
    settle();
    if (skew == ClockSkew::kCk8Late) {
        top_->ck8 = rising;
        settle();
    }

    if (top_->reg_write) {
        top_->reg_write = 0;
        settle();
    }
    return rising;
}

void Logic::queue_write(int address, std::uint16_t value) {
    writes_.emplace_back(address, value);
}

std::uint16_t Logic::read(int address) {
    top_->reg_addr = static_cast<std::uint8_t>(address);
    settle();
    return top_->reg_rdata;
}

bool Logic::ck8() const {
    return top_->ck8 != 0;
}

LogicOutputs Logic::outputs() const {
    LogicOutputs out;
    out.pi_code = top_->pi_code;
    out.boost = top_->boost;
    out.ctle_long = top_->ctle_long != 0;
    out.rs1 = top_->rs1;
    out.cs1 = top_->cs1;
    out.rs2 = top_->rs2;
    out.cs2 = top_->cs2;
    out.cal = top_->cal != 0;
    out.trim = {top_->trim_d0, top_->trim_d1, top_->trim_e0, top_->trim_e1};
    out.prbs_lock = top_->prbs_lock != 0;
    out.trained = top_->trained != 0;
    out.timeout = top_->timeout != 0;
    out.word = top_->word;
    return out;
}

}  // namespace rxmodel
