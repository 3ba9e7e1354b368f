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
constexpr uint32_t REG_DELAY       = 0x034;
constexpr uint32_t REG_DUTY        = 0x078;
constexpr uint32_t REG_DELAY_STEP0 = 0x07c;

// ---- delay configuration: coarse_max [3:0], half_width [21:16] in fine codes, and five coarse
//      steps a DELAY_STEP register, 6 bits each in half fine codes
constexpr uint32_t DELAY_COARSE_MAX_MASK = 0xFu;
constexpr uint32_t DELAY_HALF_WIDTH_LSB  = 16;
constexpr uint32_t DELAY_HALF_WIDTH_MASK = 0x3Fu << DELAY_HALF_WIDTH_LSB;
constexpr int      DELAY_STEP_BITS       = 6;
constexpr int      DELAY_STEPS_PER_REG   = 5;
constexpr int      DELAY_STEP_REGS       = 3;
constexpr uint32_t DELAY_ONE_EDGE_BIT    = 28;

// ---- duty register: code [5:0], done 8, range_end 9, timeout 10
constexpr uint32_t DUTY_CODE_MASK   = 0x3Fu;
constexpr uint32_t DUTY_DONE_BIT    = 8;
constexpr uint32_t DUTY_RANGE_BIT   = 9;
constexpr uint32_t DUTY_TIMEOUT_BIT = 10;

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
