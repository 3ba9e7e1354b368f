// -----------------------------------------------------------------------------
// logic.h   Verilated training logic in the model's loop
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <memory>

#include "link.h"

class Vbedeye_logic;

struct ApbOp {
    bool write = false;
    uint32_t address = 0, data = 0;
    bool finished = false;
    bool error = false;
    uint32_t read = 0;
};

class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    // One 2 GHz cycle of both clocks; APB transfers advance on rx_wclk.
    void cycle();
    uint64_t cycles() const { return cycles_; }

    uint8_t tx_byte(int bit) const;
    void set_rx(const std::array<uint8_t, bedeye::BITS>& d, const std::array<uint8_t, bedeye::BITS>& m);
    void read_controls(std::array<bedeye::Controls, bedeye::BITS>& out) const;
    int coarse() const;
    int fine() const;
    bool update() const;
    bool decode_ok() const;
    int duty() const;
    bool chop() const;
    bool strobe() const;
    void set_dec(bool dec);

    ApbOp* apb(bool write, uint32_t address, uint32_t data = 0);
    bool apb_idle() const { return queue_.empty(); }

    // status
    bool done() const;
    bool failed() const;

private:
    std::unique_ptr<Vbedeye_logic> top_;
    uint64_t cycles_ = 0;
    std::deque<std::unique_ptr<ApbOp>> queue_;
    std::deque<std::unique_ptr<ApbOp>> finished_;
    int apb_phase_ = 0;
    bool ready_before_ = false;
    uint32_t rdata_before_ = 0;
    bool slverr_before_ = false;
};
