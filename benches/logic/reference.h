#pragma once

#include <cmath>
#include <cstdint>
#include <vector>

namespace orcvi {

constexpr int KeyLength = 17;
constexpr uint32_t Key = 0x15555;  // 1_0101_0101_0101_0101

inline std::vector<bool> key_bits() {
    std::vector<bool> bits;
    for (int bit = KeyLength - 1; bit >= 0; --bit)
        bits.push_back((Key >> bit) & 1);
    return bits;
}

// PROTOCOL REFERENCE
// The frame is kept whole, with no counter, so its length is exact at any number of edges.
enum class Decision { Shift, Idle, Entered, Kept, Selected, Ignored, Left };

class TapReference {
public:
    void reset() {
        test_mode_ = false;
        atest_sel_ = 0;
        frame_.clear();
        idle_high_ = false;
    }

    // One rising test_clk edge with rst_n high.
    Decision edge(bool test_en, bool test_data) {
        if (test_en) {
            frame_.push_back(test_data);
            return Decision::Shift;
        }
        Decision decision = Decision::Idle;
        if (!frame_.empty())
            decision = decide(test_data);
        frame_.clear();
        idle_high_ = test_data;
        return decision;
    }

    bool test_mode() const { return test_mode_; }
    int atest_sel() const { return atest_sel_; }

private:
    // A frame that test_data does not bracket low, before and at the deciding edge, is
    // refused in either mode. In test mode a refused frame is one of the others and leaves.
    Decision decide(bool data_at_decision) {
        bool clean = !data_at_decision && !idle_high_;
        bool key = frame_ == key_bits();
        bool select = frame_.size() == 2;
        if (!test_mode_) {
            if (clean && key) {
                test_mode_ = true;
                atest_sel_ = 0;
                return Decision::Entered;
            }
            return Decision::Ignored;
        }
        if (clean && key) {
            atest_sel_ = 0;
            return Decision::Kept;
        }
        if (clean && select) {
            atest_sel_ = (frame_[0] ? 2 : 0) | (frame_[1] ? 1 : 0);
            return Decision::Selected;
        }
        test_mode_ = false;
        atest_sel_ = 0;
        return Decision::Left;
    }

    std::vector<bool> frame_;
    bool idle_high_ = false;
    bool test_mode_ = false;
    int atest_sel_ = 0;
};

// IOUT CHECKS
// IOUT must equal, within the tolerance, the normal-mode output at the selected pin's voltage.
inline bool follows(double iout, double expected, double tolerance) {
    return std::isfinite(iout) && std::isfinite(expected) && std::fabs(iout - expected) <= tolerance;
}

// In normal mode IOUT must rise by at least the span from VIN at the bottom of the range to VIN
// at the top, with VFORCE at the other end, so that a pin swapped or ignored is seen.
inline bool rises(double bottom, double top, double span) {
    return std::isfinite(bottom) && std::isfinite(top) && top - bottom >= span;
}

}  // namespace orcvi
