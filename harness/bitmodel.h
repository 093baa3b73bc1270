// =============================================================================
// bitmodel.h    sent pattern, summer output and replica comparator
// =============================================================================
#ifndef HARNESS_BITMODEL_H
#define HARNESS_BITMODEL_H

#include <array>
#include <cstdint>

#include "linktable.h"

// codes as the analog blocks see them
struct Codes {
    int trim = 0;
    int trimen = 0;
    int ghf = 0;
    int glf = 0;
    int h1 = 0;
    int dlev = 0;
    int ofse = 0;   // sign and magnitude, bit 6 the sign
    int ofso = 0;
    int ofsr = 0;
};

int offset_code(int sign_magnitude);

struct Word {
    uint64_t data = 0;   // bit i is the i-th bit in time
    uint8_t err = 0;     // bit p for the bit in data[8p]
};

// -----------------------------------------------------------------------------
// PRBS7 x^7+x^6+1 and PRBS31 x^31+x^28+1, b[n] = b[n-order] ^ b[n-tap]
// -----------------------------------------------------------------------------
class Prbs {
public:
    Prbs(int order, uint32_t state);
    int next();

private:
    int order_;
    int tap_;
    uint32_t state_;   // newest bit in bit 0
};

// -----------------------------------------------------------------------------
// Seeded Gaussian noise, splitmix64 and Box-Muller
// -----------------------------------------------------------------------------
class Gaussian {
public:
    explicit Gaussian(uint64_t seed) : state_(seed) {}
    double next();

private:
    uint64_t state_;
    bool cached_ = false;
    double spare_ = 0.0;
    double uniform();
};

uint64_t splitmix64(uint64_t& state);

// -----------------------------------------------------------------------------
// Summer output, decisions and error latch, one 64-bit word at a time
// -----------------------------------------------------------------------------
class BitModel {
public:
    BitModel(const LinkTable& table, int prbs_order, uint64_t seed);
    Word next_word(const Codes& codes);
    int cursor_code(int ghf) const { return nearest_[ghf & 15]; }

    // The far end sends zero (electrical idle) until the pattern starts.
    void hold_idle() { idle_ = true; }
    void start_pattern() { idle_ = false; }
    bool idle() const { return idle_; }

private:
    static constexpr int kRing = 512;

    const LinkTable& table_;
    Prbs source_;
    Gaussian noise_;
    std::array<int, kGhfCodes> nearest_{};
    int lead_ = 0;                      // most precursors of any GHF code
    std::array<int8_t, kRing> sent_{};  // +-1, by bit index
    uint64_t sent_end_ = 0;             // bits sent so far
    uint64_t bit_ = 0;                  // next bit to receive
    std::array<int, 3> decided_{};      // d[k-1], d[k-2], d[k-3]
    std::array<int, kDecisions> last_{};  // each latch's own previous decision
    bool idle_ = false;

    void send_through(uint64_t index);
    double summer(int ghf, int h1);
    int decide(int decision, double input, int code);
};

// -----------------------------------------------------------------------------
// Replica comparator behind term
// -----------------------------------------------------------------------------
class Comparator {
public:
    Comparator(const LinkTable& table, uint64_t seed) : table_(table), draws_(seed ^ kDrawSalt) {}
    void word_clock();                             // one PH0 rising edge
    int update(int trim, int trimen, int cmpclk);  // after every evaluation

private:
    static constexpr uint64_t kDrawSalt = 0xC3A5C85C97CB3127ull;

    const LinkTable& table_;
    uint64_t draws_;
    int trim_ = -1;
    int trimen_ = -1;
    int cmpclk_ = 0;
    int settled_words_ = 0;
    int out_ = 0;
};

#endif
