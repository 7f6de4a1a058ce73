// Training sequence: reset state, per-pin correction, receiver calibration, strobe sweep with the checker, read-back
#pragma once

#include <array>
#include <cstdint>
#include <iosfwd>
#include <string>
#include <vector>

#include "register_access.hpp"
#include "registers.hpp"
#include "window.hpp"

namespace akapam {

struct Settings {
    unsigned bits_per_code = 512;
    unsigned final_bits = 8192;
    unsigned correction_polls = 500;
    unsigned duty_polls = 20;
    unsigned slicer_polls = 40;
    std::uint64_t poll_ns = 1000;
    double nominal_step_ps = 0.72;
    bool correct = true;
    bool trace_codes = false;
};

struct CheckerCount {
    std::uint32_t errors = 0;
    std::uint32_t bits = 0;
};

using PinCodes = std::array<std::array<unsigned, registers::phases>, registers::pins>;

class Training {
  public:
    Training(RegisterAccess& bus, std::ostream& log, const Settings& settings);

    // Runs every step and returns the number of errors it reported
    unsigned run();

  private:
    bool start_state();
    bool correction();
    bool duty_search(const std::string& when);
    bool slicer_calibration(const std::string& when);
    bool receiver_calibration(const std::string& when);
    bool sweep();
    bool settle_on_chosen_code();
    void read_back();

    void step_strobe_to(int code);
    bool count_errors(unsigned bits, CheckerCount& count);
    PinCodes read_codes();
    std::array<std::uint32_t, registers::slicers> read_slicer_trims();
    static std::string slicer_codes(const std::array<std::uint32_t, registers::slicers>& words);
    void error(const std::string& text);

    RegisterAccess& bus_;
    std::ostream& log_;
    Settings settings_;
    int strobe_ = 0;
    std::vector<bool> open_;
    WindowChoice choice_;
    unsigned errors_ = 0;
};

std::string pin_name(unsigned pin);

}  // namespace akapam
