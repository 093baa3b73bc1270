// =============================================================================
// lane.h    rx_logic under Verilator, clocked against the bit model
// =============================================================================
#ifndef HARNESS_LANE_H
#define HARNESS_LANE_H

#include <array>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "bitmodel.h"
#include "linktable.h"

class VerilatedContext;
class Vrx_logic;

// Flip i inverts data bit (5 + 13 i) mod 64 of the word made kInjectStart +
// i kInjectSpacing word clocks after the PRBS_START write, so that every flip
// falls after lock and inside the default check length. Only the word sent to
// rx_logic is flipped, never the decisions fed back to the h1 DACs.
constexpr uint64_t kInjectStart = 1024;
constexpr uint64_t kInjectSpacing = 61;
constexpr int kInjectMost = 48;

struct LaneOptions {
    int prbs_order = 7;
    uint64_t seed = 0;
    int inject = 0;
    uint64_t limit = 1000000;
    std::string trace;
    bool idle_until_offsets = false;
};

class Lane {
public:
    Lane(const LinkTable& table, const LaneOptions& options);
    ~Lane();

    void reset();
    uint32_t read(uint32_t address);
    void write(uint32_t address, uint32_t value);
    void idle(int cycles);

    Codes pins() const;
    uint64_t word_clocks() const { return word_clocks_; }
    uint64_t pattern_start() const { return pattern_start_; }
    int injected() const { return injected_; }

private:
    const LinkTable& table_;
    LaneOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    BitModel model_;
    Comparator comparator_;

    int phase_ = 0;                 // 0 and 2 PH0 rising, 1 and 3 PH4 rising
    bool released_ = false;
    uint64_t word_clocks_ = 0;
    uint64_t pattern_start_ = 0;
    std::array<Codes, kMaxWords + 1> history_{};
    uint64_t history_count_ = 0;
    Word pending_;

    struct Flip {
        uint64_t word_clock;
        int bit;
    };
    std::vector<Flip> flips_;
    size_t next_flip_ = 0;
    int injected_ = 0;

    std::FILE* trace_ = nullptr;
    bool traced_ = false;
    Codes last_traced_;

    void half_step();
    void cycle();
    void evaluate();
    void word_clock();
    void ph4();
    void trace(const Codes& codes);
};

#endif
