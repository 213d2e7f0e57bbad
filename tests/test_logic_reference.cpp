#include <cmath>
#include <cstdio>
#include <cstring>
#include <vector>

#include "reference.h"

using orcvi::Decision;
using orcvi::TapReference;

namespace {

bool failed = false;

void expect(bool condition, const char* what) {
    if (!condition) {
        std::printf("FAIL %s\n", what);
        failed = true;
    }
}

// One frame with test_data low before it and at the deciding edge unless told otherwise.
Decision frame(TapReference& reference, const std::vector<bool>& bits, bool before = false,
               bool after = false) {
    reference.edge(false, before);
    for (bool bit : bits)
        reference.edge(true, bit);
    Decision decision = reference.edge(false, after);
    reference.edge(false, false);
    return decision;
}

TapReference entered() {
    TapReference reference;
    reference.reset();
    frame(reference, orcvi::key_bits());
    return reference;
}

// PROTOCOL
void key_enters() {
    TapReference reference;
    reference.reset();
    expect(frame(reference, orcvi::key_bits()) == Decision::Entered, "key decision");
    expect(reference.test_mode() && reference.atest_sel() == 0, "test mode with no node");
}

void wrong_bit_ignored() {
    for (int bit = 0; bit < orcvi::KeyLength; ++bit) {
        TapReference reference;
        reference.reset();
        std::vector<bool> bits = orcvi::key_bits();
        bits[bit] = !bits[bit];
        expect(frame(reference, bits) == Decision::Ignored, "wrong bit ignored");
        expect(!reference.test_mode(), "wrong bit stays in normal mode");
    }
}

void wrapped_frame_ignored() {
    TapReference reference;
    reference.reset();
    std::vector<bool> bits(32, true);
    std::vector<bool> key = orcvi::key_bits();
    bits.insert(bits.end(), key.begin(), key.end());
    expect(frame(reference, bits) == Decision::Ignored, "49-edge frame ending in the key");
    expect(!reference.test_mode(), "49-edge frame stays in normal mode");
}

void idle_high_refused() {
    for (bool before : {false, true}) {
        TapReference reference;
        reference.reset();
        expect(frame(reference, orcvi::key_bits(), before, !before) == Decision::Ignored,
               "key with test_data high outside the frame");
        expect(!reference.test_mode(), "refused key stays in normal mode");
    }
}

void select_in_test_mode() {
    TapReference reference = entered();
    expect(frame(reference, {true, false}) == Decision::Selected, "select 2 decision");
    expect(reference.test_mode() && reference.atest_sel() == 2, "select 2");
    expect(frame(reference, {false, true}) == Decision::Selected, "select 1 decision");
    expect(reference.test_mode() && reference.atest_sel() == 1, "select 1");
}

void select_in_normal_mode_ignored() {
    TapReference reference;
    reference.reset();
    expect(frame(reference, {true, true}) == Decision::Ignored, "select in normal mode");
    expect(!reference.test_mode() && reference.atest_sel() == 0, "no node in normal mode");
}

void key_again_clears_select() {
    TapReference reference = entered();
    frame(reference, {true, true});
    expect(frame(reference, orcvi::key_bits()) == Decision::Kept, "key again decision");
    expect(reference.test_mode() && reference.atest_sel() == 0, "key again clears the node");
}

void other_frame_leaves() {
    TapReference reference = entered();
    frame(reference, {true, true});
    expect(frame(reference, {true, true, false}) == Decision::Left, "3-edge frame decision");
    expect(!reference.test_mode() && reference.atest_sel() == 0, "3-edge frame leaves");
}

void refused_select_leaves() {
    TapReference reference = entered();
    expect(frame(reference, {true, true}, false, true) == Decision::Left, "refused select");
    expect(!reference.test_mode(), "refused select leaves");
}

void reset_clears() {
    TapReference reference = entered();
    frame(reference, {true, true});
    reference.edge(true, true);
    reference.reset();
    expect(!reference.test_mode() && reference.atest_sel() == 0, "reset clears the outputs");
    expect(reference.edge(false, false) == Decision::Idle, "reset clears the frame");
}

// IOUT CHECKS
void follows_known_answer() {
    const double tolerance = 0.5e-9;
    expect(orcvi::follows(110e-9, 110e-9, tolerance), "equal currents");
    expect(orcvi::follows(110.4e-9, 110e-9, tolerance), "inside the tolerance");
    expect(!orcvi::follows(110.6e-9, 110e-9, tolerance), "outside the tolerance");
    expect(!orcvi::follows(55e-9, 110e-9, tolerance), "half the current");
    expect(!orcvi::follows(110e-9, 55e-9, tolerance), "twice the current");
    expect(!orcvi::follows(-110e-9, 110e-9, tolerance), "sign swapped");
    expect(!orcvi::follows(10e-9, 110e-9, tolerance), "the other pin");
    expect(!orcvi::follows(NAN, 110e-9, tolerance), "unknown current");
    expect(!orcvi::follows(110e-9, NAN, tolerance), "unknown expectation");
    expect(!orcvi::follows(INFINITY, INFINITY, tolerance), "infinite current");
}

void rises_both_orders() {
    const double span = 50e-9;
    expect(orcvi::rises(10e-9, 110e-9, span), "rising transfer");
    expect(!orcvi::rises(110e-9, 10e-9, span), "falling transfer");
    expect(!orcvi::rises(60e-9, 100e-9, span), "rise under the span");
    expect(!orcvi::rises(NAN, 110e-9, span), "unknown bottom");
    expect(!orcvi::rises(10e-9, NAN, span), "unknown top");
}

struct Test {
    const char* name;
    void (*run)();
};

const Test tests[] = {
    {"key_enters", key_enters},
    {"wrong_bit_ignored", wrong_bit_ignored},
    {"wrapped_frame_ignored", wrapped_frame_ignored},
    {"idle_high_refused", idle_high_refused},
    {"select_in_test_mode", select_in_test_mode},
    {"select_in_normal_mode_ignored", select_in_normal_mode_ignored},
    {"key_again_clears_select", key_again_clears_select},
    {"other_frame_leaves", other_frame_leaves},
    {"refused_select_leaves", refused_select_leaves},
    {"reset_clears", reset_clears},
    {"follows_known_answer", follows_known_answer},
    {"rises_both_orders", rises_both_orders},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc == 2 && std::strcmp(argv[1], "list") == 0) {
        for (const Test& test : tests)
            std::printf("%s\n", test.name);
        return 0;
    }
    for (const Test& test : tests) {
        if (argc == 2 && std::strcmp(argv[1], test.name) == 0) {
            test.run();
            return failed ? 1 : 0;
        }
    }
    std::printf("no test named %s\n", argc == 2 ? argv[1] : "(none)");
    return 2;
}
