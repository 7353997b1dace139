#include <algorithm>
#include <cerrno>
#include <cinttypes>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vsar_ctrl.h"
#include "verilated.h"

namespace {

constexpr int64_t kNs = 1000;
constexpr int64_t kUs = 1000 * kNs;
constexpr int64_t kPeriod = 2 * kUs;
constexpr int64_t kTrack = 500 * kNs;
constexpr int64_t kLead = 100;

// analog quantities in 1/1600 LSB, so that every threshold of the sweeps is exact
constexpr int64_t kLsb = 1600;

int64_t lsb(double value) { return std::llround(value * kLsb); }

int64_t floor_div(int64_t a, int64_t b) {
    int64_t q = a / b;
    return (a % b != 0 && (a < 0) != (b < 0)) ? q - 1 : q;
}

class Tally {
  public:
    void check(bool ok, const std::string &name, const char *format, ...) {
        ++checks_;
        if (ok) return;
        ++failures_;
        long &shown = shown_[test_ + ": " + name];
        if (++shown > kShown) return;
        char text[512];
        va_list args;
        va_start(args, format);
        std::vsnprintf(text, sizeof text, format, args);
        va_end(args);
        std::printf("FAIL %s: %s: %s\n", test_.c_str(), name.c_str(), text);
    }

    void begin(const std::string &test) { test_ = test; }
    const std::string &test() const { return test_; }

    void summary() {
        for (const auto &entry : shown_)
            if (entry.second > kShown)
                std::printf("FAIL %s: %ld more of this kind\n", entry.first.c_str(), entry.second - kShown);
        std::printf("checks = %ld\n", checks_);
        std::printf("failures = %ld\n", failures_);
    }

  private:
    static constexpr long kShown = 10;
    long checks_ = 0;
    long failures_ = 0;
    std::string test_;
    std::map<std::string, long> shown_;
};

Tally tally;

struct Timing {
    int64_t delay_rise = 50 * kNs;
    int64_t delay_fall = 2 * kNs;
    int64_t decide = 8 * kNs;
    int64_t comparator_reset = 1 * kNs;
};

// main-LSB error E(n) = base + slope * n; a main unit weighs 32 LSB + E
struct Array {
    int64_t carry_base = 0;
    int64_t carry_slope = 0;

    int64_t carry(int code) const { return carry_base + carry_slope * code; }

    int64_t weight(int plate, int code) const {
        if (plate >= 5) return (int64_t{1} << (plate - 5)) * (32 * kLsb + carry(code));
        return (int64_t{1} << plate) * kLsb;
    }
};

Array carry_line(double ideal_code) {
    Array array;
    array.carry_slope = lsb(0.25);
    array.carry_base = -lsb(0.25 * ideal_code);
    return array;
}

Array fixed_carry(double error) {
    Array array;
    array.carry_base = lsb(error);
    return array;
}

// ideal monotonic conversion with the same weights
int reference_code(int64_t difference, const Array &array, int trim) {
    int code = 0;
    for (int decision = 1; decision <= 10; ++decision) {
        int bit = difference >= 0;
        code = 2 * code + bit;
        if (decision <= 9) {
            int64_t weight = array.weight(9 - decision, trim);
            difference += bit ? -weight : weight;
        }
    }
    return code;
}

int filled_code(int code, int decided) {
    if (decided >= 10) return code;
    int kept = (code >> (10 - decided)) << (10 - decided);
    return kept | (1 << (9 - decided));
}

// a calibration as the Python model of the rule gives it, from the file that the Makefile writes
struct CalibrationPlan {
    int64_t carry_base = 0, carry_slope = 0, offset = 0;
    std::vector<int> trims;
    std::vector<std::vector<int64_t>> differences;
    int offset_code = 0;
    int first_a = 0, first_b = 0, second_a = -1, second_b = -1, confirmed_a = 0, confirmed_b = 0;
    int trim = 0;
    bool used = false;
};

std::vector<CalibrationPlan> expected_plans;

bool whole_number(const std::string &token, int64_t &value) {
    char *end = nullptr;
    errno = 0;
    value = std::strtoll(token.c_str(), &end, 10);
    return !token.empty() && *end == '\0' && errno == 0;
}

// every line is a keyword and whole numbers; anything else makes the file unreadable
bool read_expected(const char *path) {
    std::ifstream file(path);
    if (!file) {
        std::printf("FAIL expected calibrations: cannot read %s\n", path);
        return false;
    }
    std::vector<std::pair<std::string, std::vector<std::string>>> lines;
    std::string text;
    while (std::getline(file, text)) {
        std::istringstream words(text);
        std::string keyword, word;
        std::vector<std::string> values;
        words >> keyword;
        while (words >> word) values.push_back(word);
        lines.emplace_back(keyword, values);
    }

    size_t at = 0;
    std::vector<int64_t> numbers;
    auto next = [&](const char *keyword, int count) {
        numbers.clear();
        if (at >= lines.size() || lines[at].first != keyword) return false;
        for (const std::string &word : lines[at].second) {
            int64_t value;
            if (!whole_number(word, value)) return false;
            numbers.push_back(value);
        }
        // a negative count is a least count
        int found = static_cast<int>(numbers.size());
        if (count < 0 ? found < -count : found != count) return false;
        ++at;
        return true;
    };
    auto garbled = [&](const char *expected) {
        std::printf("FAIL expected calibrations: %s line %zu: expected %s\n", path, at + 1, expected);
        return false;
    };

    if (!next("units_per_lsb", 1) || numbers[0] != kLsb) return garbled("units_per_lsb 1600");
    while (at < lines.size()) {
        CalibrationPlan plan;
        if (!next("case", 3)) return garbled("case BASE SLOPE OFFSET");
        plan.carry_base = numbers[0];
        plan.carry_slope = numbers[1];
        plan.offset = numbers[2];
        if (!next("offset_code", 1)) return garbled("offset_code R");
        plan.offset_code = static_cast<int>(numbers[0]);
        if (!next("first_pair", 2)) return garbled("first_pair A B");
        plan.first_a = static_cast<int>(numbers[0]);
        plan.first_b = static_cast<int>(numbers[1]);
        if (at < lines.size() && lines[at].first == "second_pair" && lines[at].second == std::vector<std::string>{"none"}) {
            ++at;
        } else if (next("second_pair", 2)) {
            plan.second_a = static_cast<int>(numbers[0]);
            plan.second_b = static_cast<int>(numbers[1]);
        } else {
            return garbled("second_pair A B or second_pair none");
        }
        if (!next("confirmed_pair", 2)) return garbled("confirmed_pair A B");
        plan.confirmed_a = static_cast<int>(numbers[0]);
        plan.confirmed_b = static_cast<int>(numbers[1]);
        if (!next("trim", 1)) return garbled("trim N");
        plan.trim = static_cast<int>(numbers[0]);
        if (!next("measurements", 1) || numbers[0] < 1) return garbled("measurements COUNT");
        for (int64_t period = numbers[0]; period > 0; --period) {
            if (!next("period", -2)) return garbled("period TRIM DIFFERENCE...");
            plan.trims.push_back(static_cast<int>(numbers[0]));
            plan.differences.emplace_back(numbers.begin() + 1, numbers.end());
        }
        expected_plans.push_back(plan);
    }
    if (expected_plans.empty()) return garbled("a case");
    return true;
}

const CalibrationPlan *expected_calibration(const Array &array, int64_t offset) {
    for (CalibrationPlan &plan : expected_plans)
        if (plan.carry_base == array.carry_base && plan.carry_slope == array.carry_slope && plan.offset == offset) {
            plan.used = true;
            return &plan;
        }
    tally.check(false, "expected calibration", "none for carry %.4f + %.4f n LSB, o %+.4f LSB",
                double(array.carry_base) / kLsb, double(array.carry_slope) / kLsb, double(offset) / kLsb);
    return nullptr;
}

enum class Pin { clk, rst_n, valid, outp, dly_out };

struct Event {
    Pin pin;
    int level;
    int channel;
    int64_t generation;
};

enum Channel { kFree = 0, kDelay = 1, kDecision = 2 };

struct Period {
    int64_t fall = 0;
    int measurement = -1;
    int64_t input = 0;
    bool converting = false;
    int trim = 0;
    int delays = 0;
    int delays_before_decision = -1;
    std::vector<int64_t> differences;
    int done_rises = 0;
    int64_t done_time = -1;
    int dout_at_done = -1;
    int dout_end = -1;
};

struct Outputs {
    int track, track_b, cmp_rst, dly_in, dp, dn, trim, pre_b, dout, done, cal_done, trim_out;
};

class Bench {
  public:
    Timing timing;
    Array array;
    int64_t offset = 0;
    std::vector<int64_t> inputs;
    std::function<bool(const Period &, int)> upset;
    std::function<int(const Period &)> forced;
    std::vector<Period> periods;
    int64_t cal_done_rise = -1;
    int64_t now = 0;

    Bench() : context_(new VerilatedContext), top_(new Vsar_ctrl{context_.get()}) {
        top_->clk = 1;
        top_->rst_n = 0;
        top_->valid = 0;
        top_->outp = 0;
        top_->dly_out = 0;
        top_->trim_ovr = 0;
        top_->trim_in = 0;
        top_->eval();
        last_ = sample();
        schedule(kTrack, Pin::clk, 0);
    }

    ~Bench() { top_->final(); }

    void set_override(bool enable, int code) {
        top_->trim_ovr = enable;
        top_->trim_in = code;
        top_->eval();
        observe();
    }

    void reset_at(int64_t time, int level) { schedule(time, Pin::rst_n, level); }

    void run_until(int64_t end) {
        while (!queue_.empty() && queue_.begin()->first <= end) {
            auto first = queue_.begin();
            now = first->first;
            Event event = first->second;
            queue_.erase(first);
            apply(event);
        }
        now = end;
    }

    bool run_until_cal_done(int64_t limit) {
        while (now < limit && !last_.cal_done) run_until(now + kNs);
        return last_.cal_done;
    }

    // the next clk fall strictly after the given time
    static int64_t next_fall(int64_t time) { return (floor_div(time - kTrack, kPeriod) + 1) * kPeriod + kTrack; }
    static int64_t next_rise(int64_t time) { return (floor_div(time, kPeriod) + 1) * kPeriod; }

    const Outputs &outputs() const { return last_; }

  private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsar_ctrl> top_;
    std::multimap<int64_t, Event> queue_;
    int64_t generation_[3] = {0, 0, 0};
    Outputs last_{};
    int dp_sampled_ = 0, dn_sampled_ = 0;
    int64_t plates_changed_ = 0;
    bool fall_pending_ = false;
    bool rise_pending_ = false;
    int64_t release_ = -1;

    void schedule(int64_t time, Pin pin, int level, int channel = kFree) {
        queue_.emplace(time, Event{pin, level, channel, generation_[channel]});
    }

    Outputs sample() const {
        return Outputs{top_->track, top_->track_b, top_->cmp_rst, top_->dly_in, top_->dp,
                       top_->dn,    top_->trim,    top_->pre_b,   top_->dout,   top_->done,
                       top_->cal_done, top_->trim_out};
    }

    void apply(const Event &event) {
        if (event.channel != kFree && event.generation != generation_[event.channel]) return;
        switch (event.pin) {
            case Pin::clk:
                if (event.level) {
                    schedule(now + kTrack, Pin::clk, 0);
                } else {
                    schedule(now + kPeriod - kTrack, Pin::clk, 1);
                    if (!periods.empty()) periods.back().dout_end = last_.dout;
                }
                top_->clk = event.level;
                break;
            case Pin::rst_n:
                top_->rst_n = event.level;
                if (event.level) release_ = now;
                break;
            case Pin::valid: top_->valid = event.level; break;
            case Pin::outp: top_->outp = event.level; break;
            case Pin::dly_out:
                top_->dly_out = event.level;
                if (event.level) {
                    rise_pending_ = false;
                    if (!periods.empty()) ++periods.back().delays;
                } else {
                    fall_pending_ = false;
                }
                break;
        }
        top_->eval();
        if (event.pin == Pin::clk && !event.level) start_period();
        observe();
    }

    void start_period() {
        Period period;
        period.fall = now;
        period.converting = top_->cal_done;
        period.trim = top_->trim;
        if (period.converting && !inputs.empty()) {
            period.input = inputs.front();
            inputs.erase(inputs.begin());
        }
        if (!period.converting) {
            period.measurement = 0;
            for (const Period &earlier : periods)
                if (earlier.fall > release_ && !earlier.converting && !earlier.differences.empty())
                    ++period.measurement;
        }
        dp_sampled_ = top_->dp;
        dn_sampled_ = top_->dn;
        periods.push_back(period);

        // units held down while tracking and released at the flip raise the sub plate above vref:
        // eleven keep it under a 1.62 V supply
        tally.check((dp_sampled_ & 0x1f) <= 11 && (dn_sampled_ & 0x1f) <= 11, "sub plate rise within 11 units",
                    "at %" PRId64 " ns dp %03x dn %03x", now / kNs, dp_sampled_, dn_sampled_);
    }

    int64_t comparator_input() const {
        int64_t difference = periods.empty() ? 0 : periods.back().input;
        difference += offset;
        for (int plate = 0; plate < 9; ++plate) {
            int64_t weight = array.weight(plate, top_->trim);
            int p_down = ((top_->dp >> plate) & 1) - ((dp_sampled_ >> plate) & 1);
            int n_down = ((top_->dn >> plate) & 1) - ((dn_sampled_ >> plate) & 1);
            difference += weight * (n_down - p_down);
        }
        return difference;
    }

    void observe() {
        Outputs now_out = sample();
        int clk = top_->clk, rst_n = top_->rst_n;

        // continuous rules
        tally.check(now_out.track == clk && now_out.track_b == !clk, "track follows clk",
                    "at %" PRId64 " ns track %d track_b %d clk %d", now / kNs, now_out.track, now_out.track_b, clk);
        tally.check(now_out.trim_out == now_out.trim, "trim_out equals trim", "at %" PRId64 " ns", now / kNs);
        int pre_b = (~(clk ? ~now_out.trim : 0)) & 7;
        tally.check(now_out.pre_b == pre_b, "pre_b rule", "at %" PRId64 " ns pre_b %d expected %d", now / kNs,
                    now_out.pre_b, pre_b);
        if (clk) {
            tally.check(now_out.cmp_rst && !now_out.dly_in, "reset while tracking",
                        "at %" PRId64 " ns cmp_rst %d dly_in %d", now / kNs, now_out.cmp_rst, now_out.dly_in);
            if (now_out.cal_done)
                tally.check(now_out.dp == 0 && now_out.dn == 0, "plates at vref while tracking",
                            "at %" PRId64 " ns dp %03x dn %03x", now / kNs, now_out.dp, now_out.dn);
        }
        if (!rst_n) {
            tally.check(now_out.dp == 0 && now_out.dn == 0 && now_out.cmp_rst && !now_out.dly_in &&
                            !now_out.cal_done && !now_out.done,
                        "state in reset",
                        "at %" PRId64 " ns dp %03x dn %03x cmp_rst %d dly_in %d cal_done %d done %d", now / kNs,
                        now_out.dp, now_out.dn, now_out.cmp_rst, now_out.dly_in, now_out.cal_done, now_out.done);
        }

        // plates
        if (now_out.dp != last_.dp || now_out.dn != last_.dn) {
            tally.check(now_out.cmp_rst, "plates still during a decision", "at %" PRId64 " ns", now / kNs);
            plates_changed_ = now;
        }

        // delay cell: a rise needs a reset chain, so dly_in high while dly_out is high gives no edge
        if (now_out.dly_in && !last_.dly_in) {
            bool ready = !top_->dly_out && !fall_pending_;
            tally.check(ready, "dly_in waits for dly_out low", "at %" PRId64 " ns", now / kNs);
            if (ready) {
                rise_pending_ = true;
                ++generation_[kDelay];
                schedule(now + timing.delay_rise, Pin::dly_out, 1, kDelay);
            }
        }
        if (!now_out.dly_in && last_.dly_in) {
            if (rise_pending_) {
                tally.check(clk || !rst_n, "dly_in holds until dly_out rises", "at %" PRId64 " ns", now / kNs);
                rise_pending_ = false;
                ++generation_[kDelay];
            }
            if (top_->dly_out && !fall_pending_) {
                fall_pending_ = true;
                schedule(now + timing.delay_fall, Pin::dly_out, 0);
            }
        }

        // comparator
        if (!now_out.cmp_rst && last_.cmp_rst) {
            tally.check(now - plates_changed_ >= timing.delay_rise, "plates settle one delay",
                        "at %" PRId64 " ns, last plate change %" PRId64 " ns before", now / kNs,
                        (now - plates_changed_) / kNs);
            int64_t difference = comparator_input();
            int decision = difference >= 0;
            if (!periods.empty()) {
                Period &period = periods.back();
                if (period.delays_before_decision < 0) period.delays_before_decision = period.delays;
                if (forced && forced(period) >= 0) decision = forced(period);
                if (upset && upset(period, static_cast<int>(period.differences.size()))) decision = !decision;
                period.differences.push_back(difference);
            }
            ++generation_[kDecision];
            schedule(now + timing.decide - kLead, Pin::outp, decision, kDecision);
            schedule(now + timing.decide, Pin::valid, 1, kDecision);
        }
        if (now_out.cmp_rst && !last_.cmp_rst) {
            ++generation_[kDecision];
            schedule(now + timing.comparator_reset - kLead, Pin::outp, 0);
            schedule(now + timing.comparator_reset, Pin::valid, 0);
        }

        // results
        if (now_out.done && !last_.done && !periods.empty()) {
            Period &period = periods.back();
            ++period.done_rises;
            period.done_time = now;
            period.dout_at_done = now_out.dout;
        }
        if (now_out.cal_done && !last_.cal_done) cal_done_rise = now;

        last_ = now_out;
    }
};

// periods that fall after a given time
std::vector<const Period *> periods_after(const Bench &bench, int64_t time) {
    std::vector<const Period *> list;
    for (const Period &period : bench.periods)
        if (period.fall > time) list.push_back(&period);
    return list;
}

std::vector<const Period *> first_periods(const Bench &bench, int64_t time, size_t count, const std::string &label) {
    auto list = periods_after(bench, time);
    tally.check(list.size() >= count, "periods run", "%s: %zu of %zu", label.c_str(), list.size(), count);
    if (list.size() > count) list.resize(count);
    return list;
}

std::vector<const Period *> calibration_periods(const Bench &bench, int64_t release) {
    std::vector<const Period *> list;
    for (const Period *period : periods_after(bench, release))
        if (!period->converting && !period->differences.empty()) list.push_back(period);
    return list;
}

double worst_abs_error = 0;
double worst_abs_error_wide = 0;

// a whole calibration from a release, against the reference
void check_calibration(const Bench &bench, int64_t release, int64_t offset, const std::string &label,
                       bool in_figure = false) {
    const CalibrationPlan *expected_plan = expected_calibration(bench.array, offset);
    if (!expected_plan) return;
    const CalibrationPlan &plan = *expected_plan;
    auto measured = calibration_periods(bench, release);
    size_t expected = plan.differences.size();
    tally.check(measured.size() == expected, "measurement periods", "%s: %zu periods, expected %zu", label.c_str(),
                measured.size(), expected);
    for (size_t i = 0; i < std::min(measured.size(), expected); ++i) {
        const Period &period = *measured[i];
        tally.check(period.trim == plan.trims[i], "trim under test", "%s period %zu: trim %d, expected %d",
                    label.c_str(), i + 1, period.trim, plan.trims[i]);
        tally.check(period.delays_before_decision == 2, "settling delay", "%s period %zu: %d delays before decision 1",
                    label.c_str(), i + 1, period.delays_before_decision);
        bool same = period.differences == plan.differences[i];
        tally.check(same, "comparator inputs", "%s period %zu: %zu decisions, first %.4f LSB, expected %zu, %.4f LSB",
                    label.c_str(), i + 1, period.differences.size(),
                    period.differences.empty() ? 0.0 : double(period.differences[0]) / kLsb,
                    plan.differences[i].size(), double(plan.differences[i][0]) / kLsb);
    }

    tally.check(bench.outputs().cal_done, "cal_done", "%s: cal_done low", label.c_str());
    tally.check(bench.outputs().trim == plan.trim, "trim choice", "%s: trim %d, reference %d (pairs %d/%d, %d/%d)",
                label.c_str(), bench.outputs().trim, plan.trim, plan.first_a, plan.first_b, plan.second_a,
                plan.second_b);

    int64_t first_rise = Bench::next_rise(release);
    int64_t expected_rise = first_rise + static_cast<int64_t>(expected) * kPeriod;
    tally.check(bench.cal_done_rise == expected_rise, "cal_done timing",
                "%s: cal_done at %.3f us, expected %.3f us", label.c_str(), bench.cal_done_rise / 1e6,
                expected_rise / 1e6);
    tally.check(bench.cal_done_rise > release && bench.cal_done_rise - release <= 16 * kPeriod,
                "cal_done within 16 periods", "%s: %.2f periods", label.c_str(),
                double(bench.cal_done_rise - release) / kPeriod);

    double error = std::fabs(double(bench.array.carry(bench.outputs().trim)) / kLsb);
    if (in_figure) worst_abs_error = std::max(worst_abs_error, error);
    if (std::abs(offset) > lsb(1.5)) worst_abs_error_wide = std::max(worst_abs_error_wide, error);
    tally.check(error <= 0.5, "trimmed carry error", "%s: |E(%d)| is %.3f LSB", label.c_str(), bench.outputs().trim,
                error);
}

// conversions of the given periods against the reference
void check_conversions(const std::vector<const Period *> &list, const Array &array, int64_t offset,
                       const std::string &label) {
    for (const Period *period : list) {
        int expected = reference_code(period->input + offset, array, period->trim);
        tally.check(period->differences.size() == 10, "ten decisions", "%s: input %.4f LSB, %zu decisions",
                    label.c_str(), double(period->input) / kLsb, period->differences.size());
        tally.check(period->delays_before_decision == 1, "one delay before the sign",
                    "%s: %d delays", label.c_str(), period->delays_before_decision);
        tally.check(period->done_rises == 1, "one done pulse", "%s: %d done rises", label.c_str(), period->done_rises);
        tally.check(period->dout_end == expected && period->dout_at_done == expected, "code",
                    "%s: input %.4f LSB, dout %d at done, %d at the end, expected %d", label.c_str(),
                    double(period->input) / kLsb, period->dout_at_done, period->dout_end, expected);
    }
}

int64_t power_up(Bench &bench, bool override_trim, int code, int64_t release = 200 * kNs) {
    bench.set_override(override_trim, code);
    bench.reset_at(release, 1);
    return release;
}

void test_codes() {
    tally.begin("codes, E 0 LSB");
    {
        Bench bench;
        int64_t release = power_up(bench, true, 0);
        bench.run_until_cal_done(release + 4 * kPeriod);
        for (int i = 0; i < 1024; ++i) {
            int64_t fraction = (int64_t{i} * 37 % 100) * kLsb / 100;
            bench.inputs.push_back((i - 512) * kLsb + fraction);
        }
        int64_t start = bench.now;
        bench.run_until(start + 1026 * kPeriod);
        auto list = first_periods(bench, start, 1024, tally.test());
        for (const Period *period : list) {
            int expected = static_cast<int>(floor_div(period->input, kLsb)) + 512;
            tally.check(period->dout_end == expected, "floor(x) + 512", "input %.4f LSB: dout %d, expected %d",
                        double(period->input) / kLsb, period->dout_end, expected);
        }
        check_conversions(list, bench.array, bench.offset, "E 0 LSB");
    }

    const double errors[] = {-0.9, -0.45, 0.3, 0.85};
    for (double error : errors) {
        char label[64];
        std::snprintf(label, sizeof label, "codes, E %.2f LSB, o 0.35 LSB", error);
        tally.begin(label);
        Bench bench;
        bench.array = fixed_carry(error);
        bench.offset = lsb(0.35);
        int64_t release = power_up(bench, true, 3);
        bench.run_until_cal_done(release + 4 * kPeriod);
        for (int i = 0; i < 256; ++i) bench.inputs.push_back(lsb(-511.5 + i * 4.0 + 0.013 * (i % 7)));
        int64_t start = bench.now;
        bench.run_until(start + 258 * kPeriod);
        auto list = first_periods(bench, start, 256, tally.test());
        check_conversions(list, bench.array, bench.offset, label);
    }
}

void test_over_range() {
    tally.begin("over range");
    Bench bench;
    int64_t release = power_up(bench, true, 2);
    bench.run_until_cal_done(release + 4 * kPeriod);
    bench.inputs = {lsb(600), lsb(-600), lsb(100.5), lsb(2000), lsb(-2000), lsb(-37.25)};
    int64_t start = bench.now;
    bench.run_until(start + 8 * kPeriod);
    auto list = first_periods(bench, start, 6, tally.test());
    const int expected[] = {1023, 0, 612, 1023, 0, 474};
    for (size_t i = 0; i < list.size(); ++i)
        tally.check(list[i]->dout_end == expected[i], "clipped code", "input %.2f LSB: dout %d, expected %d",
                    double(list[i]->input) / kLsb, list[i]->dout_end, expected[i]);
    check_conversions(list, bench.array, bench.offset, "over range");
}

void test_cut_short() {
    tally.begin("cut short by clk");
    Bench bench;
    bench.timing.delay_rise = 200 * kNs;
    int64_t release = power_up(bench, true, 0);
    bench.run_until_cal_done(release + 4 * kPeriod);
    for (int i = 0; i < 16; ++i) bench.inputs.push_back(lsb(-480.3 + 61.7 * i));
    int64_t start = bench.now;
    bench.run_until(start + 17 * kPeriod);

    // the window holds about 1500 ns / (t_d + decision time) decisions
    int decided = static_cast<int>((kPeriod - kTrack) / (bench.timing.delay_rise + bench.timing.decide));
    auto list = first_periods(bench, start, 16, tally.test());
    for (const Period *period : list) {
        int full = reference_code(period->input, bench.array, period->trim);
        int expected = filled_code(full, decided);
        tally.check(static_cast<int>(period->differences.size()) == decided, "decisions before clk rise",
                    "input %.2f LSB: %zu decisions, expected %d", double(period->input) / kLsb,
                    period->differences.size(), decided);
        tally.check(period->done_rises == 1 && period->done_time == period->fall + kPeriod - kTrack,
                    "done at clk rise", "input %.2f LSB: %d done rises, last at %.3f us", double(period->input) / kLsb,
                    period->done_rises, period->done_time / 1e6);
        tally.check(period->dout_end == expected && period->dout_at_done == expected, "middle fill",
                    "input %.2f LSB: dout %d, expected %d", double(period->input) / kLsb, period->dout_end, expected);
    }

    // back to a normal delay cell: conversions complete again
    bench.timing.delay_rise = 50 * kNs;
    for (int i = 0; i < 8; ++i) bench.inputs.push_back(lsb(-300.6 + 77.1 * i));
    start = bench.now;
    bench.run_until(start + 9 * kPeriod);
    auto after = first_periods(bench, start, 8, tally.test());
    check_conversions(after, bench.array, bench.offset, "after cut-short conversions");
}

void test_hazard() {
    tally.begin("fast comparator, slow delay reset");
    Bench bench;
    bench.timing.delay_rise = 25 * kNs;
    bench.timing.decide = 1 * kNs;
    bench.timing.delay_fall = 3 * kNs;
    bench.timing.comparator_reset = 1 * kNs;
    bench.array = carry_line(3.0);
    bench.offset = lsb(0.4);
    int64_t release = power_up(bench, false, 0);
    tally.check(bench.run_until_cal_done(release + 17 * kPeriod), "no stall in calibration", "cal_done never rose");
    check_calibration(bench, release, bench.offset, "hazard timing");
    for (int i = 0; i < 200; ++i) bench.inputs.push_back(lsb(-505.2 + 5.07 * i));
    int64_t start = bench.now;
    bench.run_until(start + 202 * kPeriod);
    auto list = first_periods(bench, start, 200, tally.test());
    check_conversions(list, bench.array, bench.offset, "hazard timing");
}

void test_slow_corner() {
    tally.begin("slowest delay and comparator");
    Bench bench;
    bench.timing.delay_rise = 100 * kNs;
    bench.timing.decide = 15 * kNs;
    bench.timing.delay_fall = 3 * kNs;
    bench.array = carry_line(4.5);
    bench.offset = lsb(-1.3);
    int64_t release = power_up(bench, false, 0);
    tally.check(bench.run_until_cal_done(release + 17 * kPeriod), "calibration ends", "cal_done never rose");
    check_calibration(bench, release, bench.offset, "slow corner");
    for (int i = 0; i < 64; ++i) bench.inputs.push_back(lsb(-510.9 + 16.1 * i));
    int64_t start = bench.now;
    bench.run_until(start + 66 * kPeriod);
    auto list = first_periods(bench, start, 64, tally.test());
    check_conversions(list, bench.array, bench.offset, "slow corner");
}

void test_resets() {
    tally.begin("reset during a conversion");
    {
        Bench bench;
        bench.array = carry_line(2.5);
        bench.offset = lsb(0.65);
        int64_t release = power_up(bench, false, 0);
        bench.run_until_cal_done(release + 17 * kPeriod);
        check_calibration(bench, release, bench.offset, "before reset");
        for (int i = 0; i < 4; ++i) bench.inputs.push_back(lsb(210.4 - 97.3 * i));
        int64_t fall = Bench::next_fall(bench.now);
        bench.run_until(fall + 2 * kPeriod + 300 * kNs);
        bench.reset_at(bench.now + 1, 0);
        bench.run_until(bench.now + 2);
        const Outputs &out = bench.outputs();
        tally.check(out.dp == 0 && out.dn == 0 && out.cmp_rst && !out.dly_in && !out.cal_done && !out.done,
                    "outputs at reset", "dp %03x dn %03x cmp_rst %d dly_in %d cal_done %d done %d", out.dp, out.dn,
                    out.cmp_rst, out.dly_in, out.cal_done, out.done);

        // release while tracking
        int64_t second = Bench::next_rise(bench.now + kPeriod) + 100 * kNs;
        bench.reset_at(second, 1);
        bench.inputs.clear();
        bench.run_until(second);
        tally.check(bench.run_until_cal_done(second + 17 * kPeriod), "calibration after reset", "cal_done never rose");
        check_calibration(bench, second, bench.offset, "after reset in a conversion");
        for (int i = 0; i < 16; ++i) bench.inputs.push_back(lsb(-400.8 + 50.3 * i));
        int64_t start = bench.now;
        bench.run_until(start + 18 * kPeriod);
        auto list = first_periods(bench, start, 16, tally.test());
        check_conversions(list, bench.array, bench.offset, "after reset in a conversion");
    }

    tally.begin("reset during calibration");
    {
        Bench bench;
        bench.array = carry_line(5.0);
        bench.offset = lsb(0.5);
        int64_t release = power_up(bench, false, 0);

        // in the fourth measurement, after its flip
        int64_t fall = Bench::next_fall(release) + 3 * kPeriod;
        bench.run_until(fall + 80 * kNs);
        bench.reset_at(bench.now + 1, 0);
        bench.run_until(bench.now + 2);
        const Outputs &out = bench.outputs();
        tally.check(out.dp == 0 && out.dn == 0 && out.cmp_rst && !out.dly_in && !out.cal_done && !out.done,
                    "outputs at reset", "dp %03x dn %03x cmp_rst %d dly_in %d cal_done %d done %d", out.dp, out.dn,
                    out.cmp_rst, out.dly_in, out.cal_done, out.done);

        // release while converting, half a period before a clk rise
        int64_t second = Bench::next_rise(bench.now + kPeriod) - 700 * kNs;
        bench.reset_at(second, 1);
        bench.run_until(second);
        tally.check(bench.run_until_cal_done(second + 17 * kPeriod), "calibration after reset", "cal_done never rose");
        check_calibration(bench, second, bench.offset, "after reset in calibration");
    }

    tally.begin("reset while done is high");
    {
        Bench bench;
        int64_t release = power_up(bench, true, 1);
        bench.run_until_cal_done(release + 4 * kPeriod);
        bench.inputs = {lsb(12.5)};
        int64_t fall = Bench::next_fall(bench.now);
        bench.run_until(fall + 1400 * kNs);
        tally.check(bench.outputs().done, "done before reset", "done low at %.3f us", bench.now / 1e6);
        bench.reset_at(bench.now + 1, 0);
        bench.run_until(bench.now + 2);
        tally.check(!bench.outputs().done && !bench.outputs().cal_done, "done and cal_done at reset", "done %d cal_done %d",
                    bench.outputs().done, bench.outputs().cal_done);
    }
}

// calibrations on carry lines of ideal code half / 2, offsets step LSB apart, from -steps to steps
void offset_sweep(int first_half, int last_half, int half_step, double step, int steps, bool in_figure) {
    for (int half = first_half; half <= last_half; half += half_step) {
        double ideal = half / 2.0;
        for (int index = -steps; index <= steps; ++index) {
            Bench bench;
            bench.array = carry_line(ideal);
            bench.offset = index * lsb(step);
            int64_t release = power_up(bench, false, 0);
            char label[64];
            std::snprintf(label, sizeof label, "n* %.1f, o %+.2f LSB", ideal, index * step);
            tally.check(bench.run_until_cal_done(release + 17 * kPeriod), "cal_done", "%s: never rose", label);
            check_calibration(bench, release, bench.offset, label, in_figure);
        }
    }
}

void test_calibration_sweep() {
    tally.begin("calibration sweep");
    offset_sweep(3, 11, 1, 0.05, 29, true);
}

// the offset step's range: offsets to 10.5 LSB both ways, a quarter LSB apart
void test_offset_range() {
    tally.begin("offset range");
    offset_sweep(4, 10, 2, 0.25, 42, false);
}

void named_calibration(const std::string &name, double ideal, double offset, bool in_figure = true,
                       std::function<bool(const Period &, int)> upset = nullptr) {
    tally.begin(name);
    Bench bench;
    bench.array = carry_line(ideal);
    bench.offset = lsb(offset);
    bench.upset = upset;
    int64_t release = power_up(bench, false, 0);
    bench.run_until_cal_done(release + 17 * kPeriod);
    check_calibration(bench, release, bench.offset, name, in_figure);
    const CalibrationPlan *expected_plan = expected_calibration(bench.array, bench.offset);
    if (!expected_plan) return;
    const CalibrationPlan &plan = *expected_plan;
    std::printf("%s: n* %.1f, o %+.2f LSB, r %d, pairs %d/%d %d/%d, confirmed %d/%d, trim %d (reference %d), "
                "E %+.3f LSB, cal_done after %.2f periods\n",
                name.c_str(), ideal, offset, plan.offset_code, plan.first_a, plan.first_b, plan.second_a,
                plan.second_b, plan.confirmed_a, plan.confirmed_b, bench.outputs().trim, plan.trim,
                double(bench.array.carry(bench.outputs().trim)) / kLsb,
                double(bench.cal_done_rise - release) / kPeriod);
}

void test_named_cases() {
    for (double ideal : {1.5, 5.5})
        for (int r = -2; r <= 1; ++r) {
            char name[64];
            std::snprintf(name, sizeof name, "offset r + 0.9 with r %d, n* %.1f", r, ideal);
            named_calibration(name, ideal, r + 0.9);
        }
    named_calibration("v 0.5 at n* 5", 5.0, 0.5);
    named_calibration("v 0.5 at n* 2", 2.0, 0.5);
    named_calibration("no second pair, n* 3", 3.0, 0.2);

    named_calibration("large offset, r 7, n* 3", 3.0, 7.3);
    named_calibration("large offset, r 7, v 0.9, n* 2", 2.0, 7.9);
    named_calibration("offset beyond the clamp, +12 LSB", 3.5, 12.0, false);
    named_calibration("offset -7.6 LSB", 3.5, -7.6);
    for (double ideal : {2.0, 3.0, 4.0, 5.0})
        for (double offset : {-10.5, -10.25, -10.0, -9.5, 9.5, 10.0, 10.25, 10.5}) {
            char name[64];
            std::snprintf(name, sizeof name, "offset %+.2f LSB, n* %.1f", offset, ideal);
            named_calibration(name, ideal, offset);
        }

    // four wrong votes of nine in every trial, in turn at every place, are outvoted, at
    // confirmation too
    named_calibration("majority of nine, n* 3.5", 3.5, -0.7, true, [](const Period &period, int index) {
        return period.measurement >= 1 && (index + period.measurement) % 9 < 4;
    });
    named_calibration("majority of nine, n* 2", 2.0, 0.9, true, [](const Period &period, int index) {
        return period.measurement >= 1 && (index + 2 * period.measurement) % 9 >= 5;
    });
}

// the comparator is forced to give chosen search results, to reach every branch of the pair
// choice; the confirmation then agrees with the kept pair, or overturns the chosen searches
void forced_choice(const std::string &name, std::vector<int> results, std::pair<int, int> kept, int expected,
                   std::pair<bool, bool> overturn = {false, false}) {
    tally.begin(name);
    Bench bench;
    bench.forced = [results, kept, overturn](const Period &period) {
        if (period.measurement < 1) return -1;
        int trial = period.measurement - 1;
        size_t search = static_cast<size_t>(trial / 3);
        if (search < results.size()) {
            bool keep = (results[search] & (4 >> (trial % 3))) != 0;
            return search % 2 == 0 ? int(keep) : int(!keep);
        }
        size_t confirm = static_cast<size_t>(trial) - 3 * results.size();
        if (confirm > 1) return -1;
        int result = confirm == 0 ? kept.first : kept.second;
        int code = result == 0 ? 1 : (result == 7 || result % 2 == 0) ? result : result + 1;
        bool keep = (code == result) != (confirm == 0 ? overturn.first : overturn.second);
        return confirm == 0 ? int(keep) : int(!keep);
    };
    int64_t release = power_up(bench, false, 0);
    bench.run_until_cal_done(release + 17 * kPeriod);
    int measurements = static_cast<int>(calibration_periods(bench, release).size());
    int expected_measurements = 1 + 3 * static_cast<int>(results.size()) + 2;
    tally.check(measurements == expected_measurements, "measurement periods", "%d, expected %d", measurements,
                expected_measurements);
    tally.check(bench.outputs().cal_done && bench.outputs().trim == expected, "trim choice", "cal_done %d, trim %d, expected %d",
                bench.outputs().cal_done, bench.outputs().trim, expected);
}

void test_forced_choices() {
    forced_choice("pair off the ends, no second pair", {4, 2}, {4, 2}, 3);
    forced_choice("first pair spread 4, second tighter", {6, 2, 2, 3}, {2, 3}, 3);
    forced_choice("equal spread off the ends keeps the first", {5, 1, 2, 6}, {5, 1}, 3);
    forced_choice("equal spread at the ends keeps the first", {7, 3, 0, 4}, {7, 3}, 5);
    forced_choice("second pair at an end keeps the first", {6, 2, 0, 6}, {6, 2}, 4);
    forced_choice("first pair at an end takes the second", {7, 2, 4, 3}, {4, 3}, 4);
    forced_choice("both at the ends, second tighter", {4, 0, 0, 3}, {0, 3}, 2);
    forced_choice("both at the ends, first tighter", {0, 0, 0, 3}, {0, 0}, 0);
    forced_choice("second pair wider, both off the ends", {5, 1, 1, 6}, {5, 1}, 3);
    forced_choice("n_B above n_A by 4", {1, 5, 3, 3}, {3, 3}, 3);
    // overturned at confirmation: an odd result moves up, an even one down, the ends inward
    forced_choice("odd results overturned", {3, 1}, {3, 1}, 3, {true, true});
    forced_choice("even results overturned", {4, 2}, {4, 2}, 2, {true, true});
    forced_choice("A overturned at 7, B at 0", {7, 0, 7, 0}, {7, 0}, 4, {true, true});
    forced_choice("only B overturned", {5, 2}, {5, 2}, 3, {false, true});
}

void test_override() {
    for (int code = 0; code < 8; ++code) {
        char name[64];
        std::snprintf(name, sizeof name, "trim override %d", code);
        tally.begin(name);
        for (int64_t release : {200 * kNs, 900 * kNs}) {
            Bench bench;
            bench.array = carry_line(2.0);
            bench.offset = lsb(0.2);
            power_up(bench, true, code, release);
            bench.run_until(release + 2 * kPeriod);
            int64_t expected = Bench::next_rise(release);
            tally.check(bench.cal_done_rise == expected, "cal_done at the first clk rise",
                        "release %.3f us: cal_done at %.3f us, expected %.3f us", release / 1e6,
                        bench.cal_done_rise / 1e6, expected / 1e6);
            tally.check(bench.outputs().trim == code, "trim loaded", "trim %d", bench.outputs().trim);
            tally.check(calibration_periods(bench, release).empty(), "no calibration", "measurements ran");
            for (int i = 0; i < 8; ++i) bench.inputs.push_back(lsb(-350.35 + 91.9 * i));
            int64_t start = bench.now;
            bench.run_until(start + 9 * kPeriod);
            auto list = first_periods(bench, start, 8, tally.test());
            check_conversions(list, bench.array, bench.offset, name);
        }
    }
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    if (argc != 2) {
        std::printf("FAIL expected calibrations: usage sar_ctrl_tb EXPECTED_FILE\n");
        return 1;
    }
    if (!read_expected(argv[1])) return 1;
    test_codes();
    test_over_range();
    test_cut_short();
    test_hazard();
    test_slow_corner();
    test_resets();
    test_calibration_sweep();
    test_offset_range();
    test_named_cases();
    test_forced_choices();
    test_override();
    tally.begin("expected calibrations");
    for (const CalibrationPlan &plan : expected_plans)
        tally.check(plan.used, "every case checked", "carry %.4f + %.4f n LSB, o %+.4f LSB not run",
                    double(plan.carry_base) / kLsb, double(plan.carry_slope) / kLsb, double(plan.offset) / kLsb);
    std::printf("cal_worst_abs_e_lsb = %.4f\n", worst_abs_error);
    std::printf("cal_offset_range_worst_abs_e_lsb = %.4f\n", worst_abs_error_wide);
    tally.summary();
    return 0;
}
