#include <algorithm>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vorcvi_logic.h"
#include "reference.h"
#include "verilated.h"

namespace {

using orcvi::Decision;
using Bits = std::vector<bool>;

// PINS
constexpr double RangeLow = 0.82;
constexpr double RangeMiddle = 0.87;
constexpr double RangeHigh = 0.92;
constexpr double Levels[3] = {RangeLow, RangeMiddle, RangeHigh};
constexpr double Vref810 = 0.81;
constexpr double Supply = 1.80;
constexpr double TempC = 27.0;
constexpr double NodeV = Supply - 0.45;
constexpr int TrimCode = 32;

// IOUT CHECK
constexpr double ToleranceA = 0.5e-9;  // testmode_match limit
constexpr double SpanA = 50e-9;        // half of 1 uA/V across the range

// RANDOM FRAMES
constexpr int RandomFrames = 3000;
constexpr unsigned Seed = 1;

constexpr int ReportedFailures = 40;

// STEPS
// Edge: inputs change with test_clk low, then test_clk rises. Glitch: test_clk falls and rises
// again with the inputs held, so one bit is sampled twice. ResetLow: rst_n falls with test_clk
// low, is held over one rising edge and released at the next falling edge. ResetHigh: rst_n
// pulses while test_clk stays high.
struct Step {
    enum Kind { Edge, Glitch, ResetLow, ResetHigh } kind;
    bool enable;
    bool data;
};
using Steps = std::vector<Step>;

Step edge(bool enable, bool data) { return {Step::Edge, enable, data}; }

Steps framed(const Bits& bits, bool before = false, bool after = false) {
    Steps steps{edge(false, before)};
    for (bool bit : bits)
        steps.push_back(edge(true, bit));
    steps.push_back(edge(false, after));
    steps.push_back(edge(false, false));
    return steps;
}

// Inserts a step after the frame's bit at position (0 is the first bit).
Steps with_step(Steps steps, int position, Step step) {
    steps.insert(steps.begin() + 2 + position, step);
    return steps;
}

Bits key() { return orcvi::key_bits(); }

Bits slice(const Bits& bits, int first, int count) {
    return Bits(bits.begin() + first, bits.begin() + first + count);
}

Bits join(const Bits& head, const Bits& tail) {
    Bits bits = head;
    bits.insert(bits.end(), tail.begin(), tail.end());
    return bits;
}

Bits node_bits(int node) { return {bool(node & 2), bool(node & 1)}; }

std::string text(const Bits& bits) {
    std::string out;
    for (bool bit : bits)
        out += bit ? '1' : '0';
    return out;
}

const char* name_of(Decision decision) {
    switch (decision) {
    case Decision::Entered: return "entered";
    case Decision::Kept: return "kept";
    case Decision::Selected: return "selected";
    case Decision::Ignored: return "ignored";
    case Decision::Left: return "left";
    default: return "none";
    }
}

class Bench {
public:
    Bench() : context_(new VerilatedContext), dut_(new Vorcvi_logic{context_.get()}) {
        dut_->vref810 = Vref810;
        dut_->vdd = Supply;
        dut_->temp_c = TempC;
        dut_->v_iout = NodeV;
        dut_->trim = TrimCode;
        dut_->rst_n = 1;
        dut_->test_clk = 0;
        dut_->test_en = 0;
        dut_->test_data = 0;
        dut_->vin = RangeLow;
        dut_->vin2 = RangeMiddle;
        dut_->vforce = RangeHigh;
        dut_->ch = 0;
        dut_->eval();
    }

    ~Bench() { dut_->final(); }

    // NORMAL-MODE TRANSFER
    // Read once after reset on either channel, with the selected input at each of three levels
    // and the other two inputs at the other two. The model's parameters are the same on both
    // channels, so channel 2 must give channel 1's output.
    void transfer() {
        begin("normal-mode transfer");
        drive({{Step::ResetLow, false, false}});
        double second[3];
        for (int level = 0; level < 3; ++level) {
            double selected = Levels[level];
            double next = Levels[(level + 1) % 3];
            double last = Levels[(level + 2) % 3];
            dut_->vforce = last;
            dut_->ch = 0;
            dut_->vin = selected;
            dut_->vin2 = next;
            dut_->eval();
            normal_[level] = dut_->iout;
            dut_->ch = 1;
            dut_->vin = next;
            dut_->vin2 = selected;
            dut_->eval();
            second[level] = dut_->iout;
        }
        apply();
        for (int channel = 1; channel <= 2; ++channel) {
            const double* iout = channel == 1 ? normal_ : second;
            std::printf("channel %d: IOUT %.3f, %.3f and %.3f nA at 820, 870 and 920 mV\n", channel,
                        iout[0] * 1e9, iout[1] * 1e9, iout[2] * 1e9);
            if (!orcvi::rises(iout[0], iout[1], SpanA / 2) || !orcvi::rises(iout[1], iout[2], SpanA / 2))
                error("channel %d: IOUT rises by less than %.0f nA at each step of its input", channel,
                      SpanA / 2 * 1e9);
        }
        for (int level = 0; level < 3; ++level)
            if (!orcvi::follows(second[level], normal_[level], ToleranceA))
                error("channel 2 gives %.3f nA at %.0f mV, channel 1 %.3f nA", second[level] * 1e9,
                      Levels[level] * 1e3, normal_[level] * 1e9);
        finish();
    }

    // One case: its steps, then the outputs and IOUT against the reference.
    void run(const std::string& name, const Steps& steps) {
        begin(name);
        drive(steps);
        finish();
    }

    void reset() { run("reset", {{Step::ResetLow, false, false}}); }

    void enter(int node = -1) {
        reset();
        run("key", framed(key()));
        if (node >= 0)
            run("select " + std::to_string(node), framed(node_bits(node)));
    }

    int failures() const { return failures_; }
    int trials() const { return trials_; }
    int cases() const { return cases_; }
    bool test_mode() const { return reference_.test_mode(); }

private:
    void begin(const std::string& name) {
        name_ = name;
        errors_.clear();
        accepted_ = false;
        decided_ = false;
        edges_ = 0;

        // VIN and VFORCE swap ends on every case and CH toggles every second case. VIN2 stays
        // in the middle, so each input is at its own level.
        vin_high_ = !vin_high_;
        ch_high_ = (++begun_ / 2) % 2 == 1;
        apply();
    }

    void apply() {
        dut_->vin = vin_high_ ? RangeHigh : RangeLow;
        dut_->vin2 = RangeMiddle;
        dut_->vforce = vin_high_ ? RangeLow : RangeHigh;
        dut_->ch = ch_high_;
        dut_->eval();
    }

    void finish() {
        bool forced = reference_.test_mode();
        int level = forced ? (vin_high_ ? 0 : 2) : ch_high_ ? 1 : (vin_high_ ? 2 : 0);
        const char* pin = forced ? "VFORCE" : ch_high_ ? "VIN2" : "VIN";
        double expected = normal_[level];
        if (!orcvi::follows(dut_->iout, expected, ToleranceA))
            error("IOUT %.3f nA, expected %.3f nA from %s at %.0f mV, CH %d", dut_->iout * 1e9,
                  expected * 1e9, pin, Levels[level] * 1e3, ch_high_ ? 1 : 0);

        ++cases_;
        if (decided_ && !accepted_)
            ++trials_;
        if (!errors_.empty()) {
            ++failures_;
            if (failures_ <= ReportedFailures)
                std::printf("FAIL %s: %s\n", name_.c_str(), errors_.front().c_str());
        }
    }

    template <typename... Args>
    void error(const char* format, Args... args) {
        char line[256];
        std::snprintf(line, sizeof line, format, args...);
        errors_.push_back(line);
    }

    void compare(const char* where, Decision decision) {
        bool mode = dut_->test_mode;
        int node = dut_->atest_sel;
        if (mode && !was_mode_ && decision != Decision::Entered)
            error("test_mode rose without the key, %s %d", where, edges_);
        was_mode_ = mode;
        if (mode != reference_.test_mode() || node != reference_.atest_sel())
            error("test_mode %d atest_sel %d %s %d, expected %d %d (%s)", mode, node, where,
                  edges_, reference_.test_mode(), reference_.atest_sel(), name_of(decision));
    }

    void rise(const char* where) {
        ++edges_;
        dut_->test_clk = 1;
        dut_->eval();
        Decision decision = Decision::Idle;
        if (dut_->rst_n) {
            decision = reference_.edge(dut_->test_en, dut_->test_data);
            if (decision != Decision::Shift && decision != Decision::Idle)
                decided_ = true;
            if (decision == Decision::Entered || decision == Decision::Kept)
                accepted_ = true;
        }
        compare(where, decision);
    }

    void fall() {
        dut_->test_clk = 0;
        dut_->eval();
    }

    void drive(const Steps& steps) {
        for (const Step& step : steps) {
            switch (step.kind) {
            case Step::Edge:
                fall();
                dut_->test_en = step.enable;
                dut_->test_data = step.data;
                dut_->eval();
                rise("at edge");
                break;
            case Step::Glitch:
                fall();
                rise("at doubled edge");
                break;
            case Step::ResetLow:
                fall();
                dut_->rst_n = 0;
                dut_->eval();
                reference_.reset();
                compare("in reset before edge", Decision::Idle);
                rise("in reset at edge");
                fall();
                dut_->rst_n = 1;
                dut_->eval();
                break;
            case Step::ResetHigh:
                dut_->rst_n = 0;
                dut_->eval();
                reference_.reset();
                compare("in reset with test_clk high after edge", Decision::Idle);
                dut_->rst_n = 1;
                dut_->eval();
                break;
            }
        }
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vorcvi_logic> dut_;
    orcvi::TapReference reference_;

    double normal_[3] = {0.0, 0.0, 0.0};
    bool vin_high_ = true;
    bool ch_high_ = false;
    int begun_ = 0;
    bool was_mode_ = false;

    std::string name_;
    std::vector<std::string> errors_;
    bool accepted_ = false;
    bool decided_ = false;
    int edges_ = 0;
    int cases_ = 0;
    int trials_ = 0;
    int failures_ = 0;
};

// DIRECTED CASES
// Each wrong frame is sent once from normal mode and once from test mode with node 3 selected.
void both_modes(Bench& bench, const std::string& name, const Steps& steps) {
    bench.reset();
    bench.run(name + ", normal mode", steps);
    bench.enter(3);
    bench.run(name + ", test mode", steps);
}

void directed(Bench& bench) {
    const Bits k = key();

    // ENTRY, SELECTION AND EXIT
    bench.enter();
    bench.run("key again", framed(k));
    for (int node = 0; node < 4; ++node) {
        bench.enter(node);
        bench.run("key after select " + std::to_string(node), framed(k));
    }
    bench.reset();
    bench.run("select 3 in normal mode", framed(node_bits(3)));
    bench.enter(2);
    bench.run("idle edges", {edge(false, false), edge(false, false), edge(false, false)});

    // SINGLE-BIT ERRORS
    for (int bit = 0; bit < orcvi::KeyLength; ++bit) {
        Bits wrong = k;
        wrong[bit] = !wrong[bit];
        both_modes(bench, "bit " + std::to_string(bit) + " of the key wrong", framed(wrong));
    }

    // DOUBLED EDGES
    for (int bit = 0; bit < orcvi::KeyLength; ++bit)
        both_modes(bench, "edge " + std::to_string(bit) + " of the key doubled",
                   with_step(framed(k), bit, {Step::Glitch, true, false}));
    for (int bit = 0; bit < 2; ++bit) {
        bench.enter(1);
        bench.run("edge " + std::to_string(bit) + " of select 2 doubled",
                  with_step(framed(node_bits(2)), bit, {Step::Glitch, true, false}));
    }

    // TRUNCATED KEYS AND EXTRA EDGES
    for (int length = 1; length < orcvi::KeyLength; ++length) {
        int missing = orcvi::KeyLength - length;
        both_modes(bench, "first " + std::to_string(length) + " bits of the key",
                   framed(slice(k, 0, length)));
        both_modes(bench, "last " + std::to_string(length) + " bits of the key",
                   framed(slice(k, missing, length)));
    }
    for (bool level : {false, true}) {
        std::string idle = level ? "high" : "low";
        both_modes(bench, "extra edge at the start, idle " + idle,
                   framed(join({level}, k), level, false));
        both_modes(bench, "extra edge at the end, idle " + idle,
                   framed(join(k, {level}), false, level));
        both_modes(bench, "first bit missing, extra edge at the start, idle " + idle,
                   framed(join({level}, slice(k, 1, 16)), level, false));
        both_modes(bench, "last bit missing, extra edge at the end, idle " + idle,
                   framed(join(slice(k, 0, 16), {level}), false, level));
    }

    // FRAMES OF 1 TO 100 EDGES
    // Each ends in the key, or in a select field, behind a fixed alternating lead-in.
    for (int length = 1; length <= 100; ++length) {
        Bits lead;
        for (int bit = 0; bit < length; ++bit)
            lead.push_back(bit % 3 == 0);
        Bits ending_key = join(slice(lead, 0, std::max(0, length - orcvi::KeyLength)),
                               slice(k, std::max(0, orcvi::KeyLength - length),
                                     std::min(length, orcvi::KeyLength)));
        both_modes(bench, std::to_string(length) + "-edge frame ending in the key",
                   framed(ending_key));
        if (length >= 2) {
            Bits ending_select = lead;
            ending_select[length - 2] = true;
            ending_select[length - 1] = true;
            bench.enter(1);
            bench.run(std::to_string(length) + "-edge frame ending in select 3",
                      framed(ending_select));
        }
    }

    // IDLE LEVEL
    both_modes(bench, "key, test_data high before the frame", framed(k, true, false));
    both_modes(bench, "key, test_data high at the deciding edge", framed(k, false, true));
    both_modes(bench, "key, test_data high before and after", framed(k, true, true));
    Steps idle_high_around;
    for (int edges = 0; edges < 8; ++edges)
        idle_high_around.push_back(edge(false, true));
    Steps key_after_high = idle_high_around;
    for (const Step& step : framed(k, true, true))
        key_after_high.push_back(step);
    key_after_high.insert(key_after_high.end() - 1, idle_high_around.begin(), idle_high_around.end());
    both_modes(bench, "key with test_data idling high for 8 edges either side", key_after_high);
    Steps high_then_low = idle_high_around;
    for (const Step& step : framed(k))
        high_then_low.push_back(step);
    bench.reset();
    bench.run("key after test_data idled high, low at the last edge", high_then_low);
    bench.enter(2);
    bench.run("select 1, test_data high at the deciding edge", framed(node_bits(1), false, true));
    bench.enter(2);
    bench.run("select 1, test_data high before the frame", framed(node_bits(1), true, false));

    // RESETS IN A FRAME
    for (int bit = 0; bit < orcvi::KeyLength; ++bit) {
        both_modes(bench, "reset after bit " + std::to_string(bit) + " of the key",
                   with_step(framed(k), bit, {Step::ResetLow, true, false}));
    }
    for (int bit = 0; bit < 4; ++bit) {
        bench.enter(3);
        bench.run("reset after " + std::to_string(bit + 1) + " wrong bits, then the key",
                  with_step(framed(join(slice(k, 0, bit + 1), k)), bit,
                            {Step::ResetLow, true, false}));
    }
    bench.enter(3);
    bench.run("reset with test_clk held high", {{Step::ResetHigh, false, false}});
    bench.enter(3);
    bench.run("reset with test_clk high in the select frame",
              with_step(framed(node_bits(2)), 1, {Step::ResetHigh, true, false}));
}

// RANDOM FRAMES
// A fifth are clean keys, so that the frames after them start from test mode.
void random_frames(Bench& bench) {
    std::mt19937 random(Seed);
    auto below = [&](int count) { return int(random() % unsigned(count)); };
    auto chance = [&](int percent) { return below(100) < percent; };
    const Bits k = key();

    bench.reset();
    for (int frame = 0; frame < RandomFrames; ++frame) {
        bool before = chance(10);
        bool after = chance(10);
        Bits bits;
        std::string kind;
        int glitch = -1;
        int reset = -1;

        int pick = below(100);
        if (pick < 20) {
            kind = "key";
            bits = k;
        } else if (pick < 30) {
            kind = "select";
            bits = node_bits(below(4));
        } else if (pick < 65) {
            bits = k;
            switch (below(6)) {
            case 0:
                kind = "key with bits flipped";
                for (int flips = 1 + below(3); flips > 0; --flips) {
                    int bit = below(orcvi::KeyLength);
                    bits[bit] = !bits[bit];
                }
                break;
            case 1:
                kind = "key with a bit dropped";
                bits.erase(bits.begin() + below(orcvi::KeyLength));
                break;
            case 2:
                kind = "key with a bit added";
                bits.insert(bits.begin() + below(orcvi::KeyLength + 1), chance(50));
                break;
            case 3:
                kind = "key with a doubled edge";
                glitch = below(orcvi::KeyLength);
                break;
            case 4:
                kind = "key with a reset";
                reset = below(orcvi::KeyLength);
                break;
            default:
                kind = "key with test_data high outside";
                before = chance(50);
                after = !before || chance(50);
                break;
            }
        } else {
            kind = "random frame";
            int length = chance(50) ? 1 + below(20) : 1 + below(100);
            for (int bit = 0; bit < length; ++bit)
                bits.push_back(chance(50));
            if (chance(20))
                glitch = below(length);
        }

        Steps steps = framed(bits, before, after);
        if (glitch >= 0)
            steps = with_step(steps, glitch, {Step::Glitch, true, false});
        if (reset >= 0)
            steps = with_step(steps, reset, {Step::ResetLow, true, false});
        int failed = bench.failures();
        bench.run("random " + std::to_string(frame) + ", " + kind + " " + text(bits) +
                      (before ? ", high before" : "") + (after ? ", high after" : "") +
                      (bench.test_mode() ? ", from test mode" : ", from normal mode"),
                  steps);

        // A reset after a failed frame brings the block and the reference together again.
        if (bench.failures() != failed)
            bench.reset();
    }
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Bench bench;

    bench.transfer();
    directed(bench);
    random_frames(bench);

    std::printf("logic: %d cases checked, %d failed\n", bench.cases(), bench.failures());
    std::printf("failures = %d\n", bench.failures());
    std::printf("trials = %d\n", bench.trials());
    return 0;
}
