#include "training.hpp"

#include <cstdio>
#include <ostream>

namespace akapam {


namespace {

constexpr double ui_ps = 50.0;
constexpr unsigned bits_per_ns = 40;
constexpr const char* phase_names[registers::phases] = {"I", "Q", "IB", "QB"};

// The logic passes STROBE to the line one cycle after the write, the line retimes it on the
// receive clock and its filters settle within 400 ps, so 4 ns covers a step with room.
constexpr std::uint64_t strobe_settle_ns = 4;
// A realign costs three words before the first one counts, and a checked word reaches
// ERROR_COUNT and BITS_CHECKED within about 10 ns.
constexpr std::uint64_t realign_ns = 8;
constexpr std::uint64_t counter_latency_ns = 10;

std::string hex(std::uint32_t value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%08X", static_cast<unsigned>(value));
    return text;
}

std::string fixed(double value, int decimals) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

}  // namespace

std::string pin_name(unsigned pin) {
    return pin == registers::clock_pin ? "ck" : "dq" + std::to_string(pin);
}

Training::Training(RegisterAccess& bus, std::ostream& log, const Settings& settings)
    : bus_(bus), log_(log), settings_(settings) {}

void Training::error(const std::string& text) {
    ++errors_;
    log_ << "error: " << text << '\n';
    bus_.report("error " + text);
}

unsigned Training::run() {
    // The receive clock's duty is searched once the clock lane is corrected, and again at the
    // chosen strobe code, because the strobe line ahead of the trim moves it with its code. The
    // slicers are trimmed after each search, on the clock they will decide with. Without a
    // correction the clock lane's duty is not known, so DUTY_TRIM is left as it is and the
    // slicers, which do not depend on the clock lane, are trimmed once at the start.
    const bool ready = start_state() && (settings_.correct ? correction() && receiver_calibration("corrected")
                                                           : slicer_calibration("start"));
    if (ready && sweep()) settle_on_chosen_code();
    read_back();
    log_ << "training ended with " << errors_ << " error" << (errors_ == 1 ? "" : "s") << '\n';
    return errors_;
}

bool Training::start_state() {
    const std::uint32_t status = bus_.read32(registers::status);
    if (status & registers::busy) {
        error("a correction is running before training starts (STATUS " + hex(status) + ")");
        return false;
    }
    bus_.write32(registers::control, 0);

    // the strobe only ever moves one code a write
    strobe_ = static_cast<int>(bus_.read32(registers::strobe) & registers::strobe_mask);
    log_ << "start: STATUS " << hex(status) << ", strobe code " << strobe_ << '\n';
    step_strobe_to(0);
    return true;
}

bool Training::correction() {
    bus_.write32(registers::control, registers::start_correction);
    std::uint32_t status = 0;
    unsigned polls = 0;
    PinCodes last{};
    bool traced = false;
    for (; polls < settings_.correction_polls; ++polls) {
        bus_.wait_ns(settings_.poll_ns);
        status = bus_.read32(registers::status);
        if (settings_.trace_codes) {
            const PinCodes codes = read_codes();
            for (unsigned pin = 0; pin < registers::pins; ++pin)
                if (!traced || codes[pin] != last[pin])
                    log_ << "  " << pin_name(pin) << " codes " << codes[pin][0] << ' ' << codes[pin][1] << ' '
                         << codes[pin][2] << ' ' << codes[pin][3] << '\n';
            last = codes;
            traced = true;
        }
        if (!(status & registers::busy)) break;
    }
    if (status & registers::busy) {
        error("correction still busy after " + std::to_string(settings_.correction_polls) + " polls");
        return false;
    }
    if (!(status & registers::done)) {
        error("correction ended without done (STATUS " + hex(status) + ")");
        return false;
    }
    const std::uint32_t cycles = bus_.read32(registers::cycles);
    log_ << "correction: done after " << polls + 1 << " polls, " << cycles << " cycles\n";
    bus_.report("correction_cycles " + std::to_string(cycles));

    if (status & registers::trim_failed) {
        error("range trim failed, TRIM kept");
        bus_.report("trim_flag failed");
    }
    if (status & registers::trim_outside_window) {
        error("the kept trim reads outside 24.5 to 31.5 ps");
        bus_.report("trim_flag outside_window");
    }

    // A pin that ends in an error keeps its codes, and the others are still used.
    const std::uint32_t pin_errors = bus_.read32(registers::pin_errors);
    const struct {
        unsigned shift;
        const char* kind;
    } fields[] = {{registers::range_error_shift, "range"}, {registers::detector_error_shift, "detector"},
                  {registers::timeout_error_shift, "timeout"}};
    for (unsigned pin = 0; pin < registers::pins; ++pin)
        for (const auto& field : fields)
            if (pin_errors >> (field.shift + pin) & 1u) {
                error(std::string(field.kind) + " error on " + pin_name(pin) + ", its codes left as they are");
                bus_.report("pin_error " + pin_name(pin) + " " + field.kind);
            }
    return true;
}

bool Training::duty_search(const std::string& when) {
    const std::uint32_t control = bus_.read32(registers::control) & registers::control_kept;
    bus_.write32(registers::control, control | registers::start_duty_search);
    std::uint32_t value = registers::duty_busy;
    unsigned polls = 0;
    for (; polls < settings_.duty_polls && (value & registers::duty_busy); ++polls) {
        bus_.wait_ns(settings_.poll_ns);
        value = bus_.read32(registers::duty_trim);
    }
    if (value & registers::duty_busy) {
        error("duty search still running after " + std::to_string(settings_.duty_polls) + " polls");
        return false;
    }
    const std::uint32_t code = value & registers::duty_code_mask;
    const std::uint32_t status = bus_.read32(registers::status);
    log_ << "duty search (" << when << "): code " << code << '\n';
    bus_.report("duty_trim " + when + " " + std::to_string(code));
    if (status & registers::duty_at_limit) {
        error("duty search ended at the end of the trim's range, code " + std::to_string(code));
        bus_.report("duty_flag at_limit");
    }
    return true;
}

bool Training::slicer_calibration(const std::string& when) {
    const std::uint32_t control = bus_.read32(registers::control) & registers::control_kept;
    bus_.write32(registers::control, control | registers::start_slicer_calibration);
    std::uint32_t status = 0;
    unsigned polls = 0;
    std::array<std::uint32_t, registers::slicers> traced{};
    for (; polls < settings_.slicer_polls && !(status & registers::slicers_done); ++polls) {
        bus_.wait_ns(settings_.poll_ns);
        status = bus_.read32(registers::status);
        if (settings_.trace_codes) {
            const auto words = read_slicer_trims();
            if (polls == 0 || words != traced) log_ << "  slicer trims " << slicer_codes(words) << '\n';
            traced = words;
        }
    }
    if (!(status & registers::slicers_done)) {
        error("slicer calibration not done after " + std::to_string(settings_.slicer_polls) + " polls");
        return false;
    }

    // A slicer beyond the trim's reach keeps the code at the end of the range, and the rest are used.
    const auto words = read_slicer_trims();
    log_ << "slicer calibration (" << when << "): done after " << polls << " polls, codes " << slicer_codes(words)
         << '\n';
    bus_.report("slicer_trim " + when + " " + slicer_codes(words));
    for (unsigned slicer = 0; slicer < registers::slicers; ++slicer)
        if (words[slicer] & registers::slicer_range_error) {
            error("range error on slicer " + std::to_string(slicer) + " (" + when + "), its trim left at code " +
                  std::to_string(words[slicer] & registers::slicer_code_mask));
            bus_.report("slicer_error " + when + " " + std::to_string(slicer));
        }
    return true;
}

bool Training::receiver_calibration(const std::string& when) {
    return duty_search(when) && slicer_calibration(when);
}

std::array<std::uint32_t, registers::slicers> Training::read_slicer_trims() {
    std::array<std::uint32_t, registers::slicers> words{};
    for (unsigned slicer = 0; slicer < registers::slicers; ++slicer)
        words[slicer] = bus_.read32(registers::slicer_trim_address(slicer));
    return words;
}

std::string Training::slicer_codes(const std::array<std::uint32_t, registers::slicers>& words) {
    std::string text;
    for (unsigned slicer = 0; slicer < registers::slicers; ++slicer)
        text += (slicer ? " " : "") + std::to_string(words[slicer] & registers::slicer_code_mask);
    return text;
}

void Training::step_strobe_to(int code) {
    while (strobe_ != code) {
        strobe_ += code > strobe_ ? 1 : -1;
        bus_.write32(registers::strobe, static_cast<std::uint32_t>(strobe_));
    }
}

bool Training::count_errors(unsigned bits, CheckerCount& count) {
    // Realign and count in one write: the checker's state advances only while it is enabled.
    const std::uint32_t sending = registers::prbs_on_every_pin;
    bus_.write32(registers::control, sending | registers::checker_enable | registers::checker_realign);
    bus_.wait_ns((bits + bits_per_ns - 1) / bits_per_ns + realign_ns);

    // Stop counting before reading, so that both counters hold the same words.
    bus_.write32(registers::control, sending);
    bus_.wait_ns(counter_latency_ns);
    count.errors = bus_.read32(registers::error_count);
    count.bits = bus_.read32(registers::bits_checked);
    if (count.bits < bits) {
        error("the checker counted " + std::to_string(count.bits) + " bits at strobe code " + std::to_string(strobe_) +
              ", fewer than " + std::to_string(bits));
        return false;
    }
    return true;
}

bool Training::sweep() {
    bus_.write32(registers::control, registers::prbs_on_every_pin);
    open_.assign(registers::strobe_codes, false);
    unsigned open_codes = 0;
    for (int code = 0; code < registers::strobe_codes; ++code) {
        step_strobe_to(code);
        bus_.wait_ns(strobe_settle_ns);
        CheckerCount count;
        if (!count_errors(settings_.bits_per_code, count)) return false;
        open_[code] = count.errors == 0;
        open_codes += open_[code];
        log_ << "  strobe " << code << ": " << count.errors << " errors in " << count.bits << " bits\n";
    }
    log_ << "sweep: " << open_codes << " of " << registers::strobe_codes << " codes error-free\n";

    choice_ = choose_window(open_, ui_ps / settings_.nominal_step_ps);
    for (const Run& run : choice_.runs) log_ << "  error-free codes " << run.low << " to " << run.high << '\n';
    if (!choice_.found) {
        error("strobe sweep: " + choice_.error);
        return false;
    }
    const std::string source = choice_.ui_measured ? "measured" : "nominal";
    log_ << "sweep: UI " << fixed(choice_.ui_codes, 1) << " codes (" << source << "), window " << fixed(choice_.low, 1)
         << " to " << fixed(choice_.high, 1) << (choice_.joined ? " joined across the ends" : "") << ", width "
         << fixed(choice_.width / choice_.ui_codes, 3) << " UI, chosen code " << choice_.code << '\n';
    bus_.report("window " + fixed(choice_.low, 1) + " " + fixed(choice_.high, 1) + " " + fixed(choice_.width, 1) + " " +
                fixed(choice_.ui_codes, 2) + " " + source + (choice_.joined ? " joined" : " whole"));
    bus_.report("chosen " + std::to_string(choice_.code));
    return true;
}

bool Training::settle_on_chosen_code() {
    step_strobe_to(choice_.code);
    bus_.wait_ns(strobe_settle_ns);
    if (settings_.correct && !receiver_calibration("chosen")) return false;
    CheckerCount count;
    if (!count_errors(settings_.final_bits, count)) return false;
    log_ << "chosen code " << choice_.code << ": " << count.errors << " errors in " << count.bits << " bits\n";
    if (count.errors != 0) {
        error(std::to_string(count.errors) + " errors in " + std::to_string(count.bits) + " bits at the chosen code " +
              std::to_string(choice_.code));
        return false;
    }
    return true;
}

PinCodes Training::read_codes() {
    PinCodes codes{};
    for (unsigned pin = 0; pin < registers::pins; ++pin)
        for (unsigned phase = 0; phase < registers::phases; ++phase)
            codes[pin][phase] = bus_.read32(registers::code_address(pin, phase)) & registers::code_mask;
    return codes;
}

void Training::read_back() {
    const PinCodes codes = read_codes();
    for (unsigned pin = 0; pin < registers::pins; ++pin) {
        std::string line = "code " + pin_name(pin);
        for (unsigned phase = 0; phase < registers::phases; ++phase) line += " " + std::to_string(codes[pin][phase]);
        bus_.report(line);
        log_ << "  " << pin_name(pin);
        for (unsigned phase = 0; phase < registers::phases; ++phase)
            log_ << ' ' << phase_names[phase] << ' ' << codes[pin][phase];
        log_ << '\n';
    }
    const std::uint32_t trim = bus_.read32(registers::trim) & registers::trim_mask;
    const std::uint32_t strobe = bus_.read32(registers::strobe) & registers::strobe_mask;
    const std::uint32_t status = bus_.read32(registers::status);
    const std::uint32_t pin_errors = bus_.read32(registers::pin_errors);
    const std::uint32_t errors = bus_.read32(registers::error_count);
    const std::uint32_t bits = bus_.read32(registers::bits_checked);
    bus_.report("trim " + std::to_string(trim));
    bus_.report("strobe " + std::to_string(strobe));
    bus_.report("status " + hex(status));
    bus_.report("pin_errors " + hex(pin_errors));
    bus_.report("final_count " + std::to_string(errors) + " " + std::to_string(bits));
    log_ << "read-back: TRIM " << trim << ", STROBE " << strobe << ", STATUS " << hex(status) << ", PIN_ERRORS "
         << hex(pin_errors) << ", " << errors << " errors in " << bits << " bits\n";
}

}  // namespace akapam
