// -----------------------------------------------------------------------------
// logic_ports.h   logic ports and registers the model reads
// -----------------------------------------------------------------------------
#pragma once

#define BEDEYE_FORCE_PORT force_en
#define BEDEYE_DONE(top)  ((top)->train_done)
#define BEDEYE_FAIL(top)  ((top)->train_fail)

// ---- APB registers
constexpr uint32_t REG_CTRL        = 0x004;
constexpr uint32_t REG_STATUS      = 0x008;
constexpr uint32_t REG_BIT_FLAGS   = 0x00c;
constexpr uint32_t REG_ADAPT_FLAGS = 0x010;
constexpr uint32_t REG_PRESET      = 0x014;
constexpr uint32_t REG_DELAY_CFG   = 0x01c;

// ---- delay configuration fields: coarse_max [3:0], coarse_step [13:8] in fine codes
constexpr uint32_t DELAY_COARSE_MAX_MASK  = 0xFu;
constexpr uint32_t DELAY_COARSE_STEP_LSB  = 8;
constexpr uint32_t DELAY_COARSE_STEP_MASK = 0x3Fu << DELAY_COARSE_STEP_LSB;

// ---- status word fields (lsb, width)
struct Field {
    const char* name;
    int lsb, width;
};
constexpr Field STATUS_FIELDS[] = {
    {"busy", 0, 1},          {"done", 1, 1},          {"train_fail", 2, 1},
    {"step", 3, 3},          {"step_done", 6, 6},     {"step_fail", 12, 6},
    {"step_timeout", 18, 6}, {"monitor_trim_fail", 24, 1},
};
