// -----------------------------------------------------------------------------
// logic.cpp   Verilated training logic in the model's loop
// -----------------------------------------------------------------------------
#include "logic.h"

#include <type_traits>

#include "Vbedeye_logic.h"
#include "logic_ports.h"
#include "verilated.h"

using namespace bedeye;

// -----------------------------------------------------------------------------
// port fields
// -----------------------------------------------------------------------------

namespace {

template <typename T>
uint32_t field(const T& port, int lsb, int width)
{
    const uint64_t mask = (uint64_t(1) << width) - 1;
    if constexpr (std::is_integral_v<T>) {
        return uint32_t((uint64_t(port) >> lsb) & mask);
    } else {
        constexpr int words = int(sizeof(T) / sizeof(uint32_t));
        int w = lsb >> 5;
        uint64_t low = port[w];
        uint64_t high = w + 1 < words ? uint64_t(port[w + 1]) : 0;
        return uint32_t((((high << 32) | low) >> (lsb & 31)) & mask);
    }
}

template <typename T>
void put(T& port, int lsb, int width, uint32_t value)
{
    for (int i = 0; i < width; ++i) {
        int n = lsb + i;
        uint32_t bit = (value >> i) & 1;
        if constexpr (std::is_integral_v<T>) {
            port = T((port & ~(T(1) << n)) | (T(bit) << n));
        } else {
            port[n >> 5] = (port[n >> 5] & ~(1u << (n & 31))) | (bit << (n & 31));
        }
    }
}

bool is_thermometer(uint32_t lines, int count, int width)
{
    uint32_t want = count >= 32 ? 0xFFFFFFFFu : ((1u << count) - 1);
    uint32_t mask = width >= 32 ? 0xFFFFFFFFu : ((1u << width) - 1);
    return (lines & mask) == (want & mask);
}

} // namespace

// -----------------------------------------------------------------------------
// clocks, reset and APB
// -----------------------------------------------------------------------------

Logic::Logic() : top_(new Vbedeye_logic)
{
    top_->rx_clk2g = 0;
    top_->tx_clk2g = 0;
    top_->rst_n = 1;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->eval();
}

Logic::~Logic()
{
    top_->final();
}

void Logic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    top_->eval();
}

void Logic::cycle()
{
    ready_before_ = top_->pready;
    rdata_before_ = top_->prdata;
    slverr_before_ = top_->pslverr;
    bool word_before = top_->rx_wclk;

    top_->rx_clk2g = 1;
    top_->tx_clk2g = 1;
    top_->eval();
    bool word_rose = !word_before && top_->rx_wclk;

    // APB: setup on one rx_wclk edge, access from the next until pready
    if (word_rose && !queue_.empty()) {
        ApbOp& op = *queue_.front();
        if (apb_phase_ == 0) {
            top_->psel = 1;
            top_->penable = 0;
            top_->pwrite = op.write;
            top_->paddr = op.address & 0xFFF;
            top_->pwdata = op.data;
            apb_phase_ = 1;
        } else if (apb_phase_ == 1) {
            top_->penable = 1;
            apb_phase_ = 2;
        } else if (ready_before_) {
            op.finished = true;
            op.read = rdata_before_;
            op.error = slverr_before_;
            top_->psel = 0;
            top_->penable = 0;
            finished_.push_back(std::move(queue_.front()));
            queue_.pop_front();
            apb_phase_ = 0;
        }
        top_->eval();
    }

    top_->rx_clk2g = 0;
    top_->tx_clk2g = 0;
    top_->eval();
    ++cycles_;
}

ApbOp* Logic::apb(bool write, uint32_t address, uint32_t data)
{
    auto op = std::make_unique<ApbOp>();
    op->write = write;
    op->address = address;
    op->data = data;
    ApbOp* handle = op.get();
    queue_.push_back(std::move(op));
    return handle;
}

// -----------------------------------------------------------------------------
// data and analog controls
// -----------------------------------------------------------------------------

uint8_t Logic::tx_byte(int bit) const
{
    return uint8_t(field(top_->tx_d, bit * 8, 8));
}

void Logic::set_rx(const std::array<uint8_t, BITS>& d, const std::array<uint8_t, BITS>& m)
{
    for (int b = 0; b < BITS; ++b) {
        put(top_->rx_d, b * 8, 8, d[b]);
        put(top_->rx_m, b * 2, 2, m[b]);
    }
}

void Logic::read_controls(std::array<Controls, BITS>& out) const
{
    for (int b = 0; b < BITS; ++b) {
        Controls& c = out[b];
        for (int k = 0; k < SLICERS; ++k)
            c.trim[k] = int(field(top_->trim, (b * SLICERS + k) * 6, 6));
        for (int l = 0; l < LINES; ++l)
            c.tap[l] = int(field(top_->tap, (b * LINES + l) * 6, 6));
        c.cal = field(top_->cal, b, 1);
        c.force = field(top_->BEDEYE_FORCE_PORT, b, 1);
        c.sel = int(field(top_->sel, b * 2, 2));
    }
}

int Logic::coarse() const { return top_->dly_coarse; }
int Logic::fine() const { return top_->dly_fine; }
bool Logic::update() const { return top_->dly_upd; }

int Logic::duty() const { return top_->duty; }
bool Logic::chop() const { return top_->dcd_chop; }
bool Logic::strobe() const { return top_->dcd_strobe; }
void Logic::set_dec(bool dec) { top_->dcd_dec = dec; }

bool Logic::decode_ok() const
{
    return is_thermometer(top_->dly_coarse_th, top_->dly_coarse, 15) &&
           is_thermometer(top_->dly_fine_th, top_->dly_fine, 31);
}

// -----------------------------------------------------------------------------
// status
// -----------------------------------------------------------------------------

bool Logic::done() const { return BEDEYE_DONE(top_); }
bool Logic::failed() const { return BEDEYE_FAIL(top_); }
