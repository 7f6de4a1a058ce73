// Register map of the training logic, byte addresses on APB
#pragma once

#include <cstdint>

namespace akapam::registers {

constexpr std::uint32_t control = 0x000;
constexpr std::uint32_t status = 0x004;
constexpr std::uint32_t pin_errors = 0x008;
constexpr std::uint32_t trim = 0x00C;
constexpr std::uint32_t deemphasis = 0x010;
constexpr std::uint32_t strobe = 0x014;
constexpr std::uint32_t thresholds = 0x018;
constexpr std::uint32_t error_count = 0x01C;
constexpr std::uint32_t bits_checked = 0x020;
constexpr std::uint32_t timeout = 0x024;
constexpr std::uint32_t cycles = 0x028;
constexpr std::uint32_t duty_trim = 0x030;
constexpr std::uint32_t pattern_base = 0x040;
constexpr std::uint32_t code_base = 0x100;
constexpr std::uint32_t slicer_trim_base = 0x200;

// CTRL
constexpr std::uint32_t start_correction = 1u << 0;
constexpr std::uint32_t prbs_on_every_pin = 1u << 1;
constexpr std::uint32_t checker_enable = 1u << 2;
constexpr std::uint32_t checker_realign = 1u << 3;
constexpr std::uint32_t skip_range_trim = 1u << 4;
constexpr std::uint32_t start_slicer_calibration = 1u << 5;
constexpr std::uint32_t start_duty_search = 1u << 6;
// the settings a start of one calibration writes back as they were
constexpr std::uint32_t control_kept = prbs_on_every_pin | checker_enable | skip_range_trim;

// STATUS
constexpr std::uint32_t busy = 1u << 0;
constexpr std::uint32_t done = 1u << 1;
constexpr std::uint32_t locked = 1u << 2;
constexpr std::uint32_t trim_failed = 1u << 3;
constexpr std::uint32_t trim_outside_window = 1u << 4;
constexpr std::uint32_t slicers_done = 1u << 5;
constexpr std::uint32_t duty_at_limit = 1u << 6;

// DUTY_TRIM
constexpr std::uint32_t duty_code_mask = 0x3F;
constexpr std::uint32_t duty_busy = 1u << 8;

// SLICER_TRIM, slicer s = 3 x phase + threshold (0 low, 1 middle, 2 high)
constexpr unsigned slicers = 12;
constexpr std::uint32_t slicer_code_mask = 0x7F;
constexpr std::uint32_t slicer_range_error = 1u << 7;

// PIN_ERRORS, one bit a pin in each field
constexpr unsigned range_error_shift = 0;
constexpr unsigned detector_error_shift = 9;
constexpr unsigned timeout_error_shift = 18;

constexpr unsigned pins = 9;
constexpr unsigned clock_pin = 8;
constexpr unsigned phases = 4;
constexpr std::uint32_t code_mask = 0x3F;
constexpr std::uint32_t trim_mask = 0x7;
constexpr std::uint32_t strobe_mask = 0x7F;
constexpr int strobe_codes = 128;

constexpr std::uint32_t code_address(unsigned pin, unsigned phase) {
    return code_base + 4 * (phases * pin + phase);
}

constexpr std::uint32_t slicer_trim_address(unsigned slicer) {
    return slicer_trim_base + 4 * slicer;
}

}  // namespace akapam::registers
