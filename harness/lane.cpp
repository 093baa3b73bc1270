// =============================================================================
// lane.cpp    clocks, data words, comparator and register bus
// =============================================================================
#include "lane.h"

#include <cstdlib>
#include <stdexcept>

#include "Vrx_logic.h"
#include "verilated.h"

#include "lairrx_regs.h"

namespace {

constexpr uint64_t kLowHalf = 0x00000000FFFFFFFFull;
constexpr uint8_t kLowErrors = 0x0F;
constexpr int kResetCycles = 8;
constexpr int kSynchroniserCycles = 8;

bool same(const Codes& a, const Codes& b)
{
    return a.trim == b.trim && a.ghf == b.ghf && a.glf == b.glf && a.h1 == b.h1 && a.dlev == b.dlev
           && a.ofse == b.ofse && a.ofso == b.ofso && a.ofsr == b.ofsr;
}

}  // namespace

Lane::Lane(const LinkTable& table, const LaneOptions& options)
    : table_(table),
      options_(options),
      context_(new VerilatedContext),
      top_(new Vrx_logic(context_.get())),
      model_(table, options.prbs_order, options.seed),
      comparator_(table, options.seed)
{
    if (!options_.trace.empty()) {
        trace_ = std::fopen(options_.trace.c_str(), "w");
        if (!trace_)
            throw std::runtime_error("cannot write the trace " + options_.trace);
        std::fprintf(trace_, "word_clock,trim,ghf,glf,h1,dlev\n");
    }
    if (options_.idle_until_offsets)
        model_.hold_idle();

    top_->clk_word = 1;
    top_->clk_ph4 = 0;
    top_->clk_slow = 1;
    top_->rst_n = 0;
    top_->data = 0;
    top_->err = 0;
    top_->cmp = 0;
    top_->reg_addr = 0;
    top_->reg_wr = 0;
    top_->reg_wdata = 0;
    top_->reg_rd = 0;
    top_->eval();
}

Lane::~Lane()
{
    top_->final();
    if (trace_)
        std::fclose(trace_);
}

Codes Lane::pins() const
{
    Codes codes;
    codes.trim = top_->trim;
    codes.trimen = top_->trimen;
    codes.ghf = top_->ghf;
    codes.glf = top_->glf;
    codes.h1 = top_->h1;
    codes.dlev = top_->dlev;
    codes.ofse = top_->ofse;
    codes.ofso = top_->ofso;
    codes.ofsr = top_->ofsr;
    return codes;
}

// -----------------------------------------------------------------------------
// Clocks
// -----------------------------------------------------------------------------
// Every 2 ns one of PH0 and PH4 rises, and clk_slow rises with every other PH0.
void Lane::half_step()
{
    phase_ = (phase_ + 1) % 4;
    top_->clk_word = phase_ % 2 == 0;
    top_->clk_ph4 = phase_ % 2 == 1;
    top_->clk_slow = phase_ < 2;
    context_->timeInc(2);
    top_->eval();

    if (phase_ % 2 == 0)
        word_clock();
    else
        ph4();
    evaluate();
}

// comparator output after every evaluation, since cmpclk is an RTL output
void Lane::evaluate()
{
    top_->eval();
    int out = comparator_.update(top_->trim, top_->trimen, top_->cmpclk);
    if (out != top_->cmp) {
        top_->cmp = out;
        top_->eval();
    }
}

void Lane::cycle()
{
    for (int i = 0; i < 4; i++)
        half_step();
}

void Lane::idle(int cycles)
{
    for (int i = 0; i < cycles; i++)
        cycle();
}

// -----------------------------------------------------------------------------
// Data words
// -----------------------------------------------------------------------------
// capture8 changes flops 0-3 after PH0 and flops 4-7 after PH4, so the new
// word's first half is driven after PH0 and its second half after PH4.
void Lane::word_clock()
{
    if (released_) {
        word_clocks_++;
        if (word_clocks_ > options_.limit) {
            std::fprintf(stderr, "harness: no return within %llu word clocks\n",
                         static_cast<unsigned long long>(options_.limit));
            if (trace_)
                std::fflush(trace_);
            std::exit(3);
        }
    }
    comparator_.word_clock();

    Codes now = pins();
    trace(now);
    history_[history_count_ % history_.size()] = now;
    history_count_++;
    uint64_t back = static_cast<uint64_t>(table_.latency_words);
    const Codes& seen = history_count_ > back ? history_[(history_count_ - 1 - back) % history_.size()]
                                               : history_[0];

    // a trim table holds no data path, so its words stay zero
    pending_ = table_.trim_only ? Word{} : model_.next_word(seen);
    while (next_flip_ < flips_.size() && flips_[next_flip_].word_clock == word_clocks_) {
        pending_.data ^= 1ull << flips_[next_flip_].bit;
        injected_++;
        next_flip_++;
    }

    top_->data = (top_->data & ~kLowHalf) | (pending_.data & kLowHalf);
    top_->err = static_cast<uint8_t>((top_->err & ~kLowErrors) | (pending_.err & kLowErrors));
}

void Lane::ph4()
{
    top_->data = (top_->data & kLowHalf) | (pending_.data & ~kLowHalf);
    top_->err = static_cast<uint8_t>((top_->err & kLowErrors) | (pending_.err & ~kLowErrors));
}

void Lane::trace(const Codes& codes)
{
    if (!trace_ || !released_ || (traced_ && same(codes, last_traced_)))
        return;
    std::fprintf(trace_, "%llu,%d,%d,%d,%d,%d\n", static_cast<unsigned long long>(word_clocks_),
                 codes.trim, codes.ghf, codes.glf, codes.h1, codes.dlev);
    last_traced_ = codes;
    traced_ = true;
}

// -----------------------------------------------------------------------------
// Reset and register bus
// -----------------------------------------------------------------------------
// Reset is released at a clk_slow falling edge. The firmware starts after the
// RTL's own synchroniser has let go, and its word clocks count from release.
void Lane::reset()
{
    top_->rst_n = 0;
    evaluate();
    idle(kResetCycles);

    half_step();
    half_step();
    top_->rst_n = 1;
    released_ = true;
    word_clocks_ = 0;
    evaluate();
    half_step();
    half_step();
    idle(kSynchroniserCycles);
}

// Bus inputs change just after a clk_slow rising edge and are taken at the
// next one. Read data is registered, so it is read right after that edge.
void Lane::write(uint32_t address, uint32_t value)
{
    top_->reg_addr = static_cast<uint8_t>(address);
    top_->reg_wdata = value;
    top_->reg_wr = 1;
    evaluate();
    cycle();
    top_->reg_wr = 0;
    evaluate();

    if (address == LAIRRX_CONTROL && (value & LAIRRX_PRBS_START)) {
        flips_.clear();
        next_flip_ = 0;
        for (int i = 0; i < options_.inject; i++)
            flips_.push_back({word_clocks_ + kInjectStart + kInjectSpacing * i, (5 + 13 * i) % 64});
    }
}

// The far end leaves idle at the first STATUS read that shows OFS_DONE, as a
// link partner told by the firmware would.
uint32_t Lane::read(uint32_t address)
{
    top_->reg_addr = static_cast<uint8_t>(address);
    top_->reg_rd = 1;
    evaluate();
    cycle();
    top_->reg_rd = 0;
    evaluate();

    uint32_t value = top_->reg_rdata;
    if (address == LAIRRX_STATUS && (value & LAIRRX_OFS_DONE) && model_.idle()) {
        model_.start_pattern();
        pattern_start_ = word_clocks_;
    }
    return value;
}
