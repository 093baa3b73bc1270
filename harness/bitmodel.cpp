// =============================================================================
// bitmodel.cpp    sent pattern, summer output and replica comparator
// =============================================================================
#include "bitmodel.h"

#include <cmath>
#include <cstdlib>

// -----------------------------------------------------------------------------
// Pattern
// -----------------------------------------------------------------------------
Prbs::Prbs(int order, uint32_t state) : order_(order), tap_(order == 7 ? 6 : 28), state_(state)
{
    uint32_t mask = (1u << order) - 1u;
    state_ &= mask;
    if (state_ == 0)
        state_ = mask;
}

int Prbs::next()
{
    uint32_t mask = (1u << order_) - 1u;
    uint32_t bit = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
    state_ = ((state_ << 1) | bit) & mask;
    return static_cast<int>(bit);
}

// -----------------------------------------------------------------------------
// Noise
// -----------------------------------------------------------------------------
uint64_t splitmix64(uint64_t& state)
{
    uint64_t z = (state += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

double Gaussian::uniform()
{
    return (static_cast<double>(splitmix64(state_) >> 11) + 0.5) * 0x1.0p-53;
}

double Gaussian::next()
{
    if (cached_) {
        cached_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(uniform()));
    double angle = 2.0 * M_PI * uniform();
    spare_ = radius * std::sin(angle);
    cached_ = true;
    return radius * std::cos(angle);
}

// -----------------------------------------------------------------------------
// Summer output
// -----------------------------------------------------------------------------
namespace {

// PRBS7 starts from all ones, PRBS31 from a state drawn from the seed
uint32_t first_state(int order, uint64_t seed)
{
    uint64_t state = seed ^ 0x5A5A5A5A5A5A5A5Aull;
    return order == 7 ? 0x7Fu : static_cast<uint32_t>(splitmix64(state) >> 33);
}

}  // namespace

BitModel::BitModel(const LinkTable& table, int prbs_order, uint64_t seed)
    : table_(table), source_(prbs_order, first_state(prbs_order, seed)), noise_(seed)
{
    // A GHF code the table lacks takes the nearest code it has, the lower on a tie.
    for (int ghf = 0; ghf < kGhfCodes; ghf++) {
        int best = -1;
        for (const auto& entry : table.cursors)
            if (best < 0 || std::abs(entry.first - ghf) < std::abs(best - ghf))
                best = entry.first;
        nearest_[ghf] = best;
    }
    for (const auto& entry : table.cursors)
        if (entry.second.main > lead_)
            lead_ = entry.second.main;

    // the transmitter has run for a while before the first word
    bit_ = kMaxCursors;
    decided_.fill(-1);
    last_.fill(-1);
}

int offset_code(int sign_magnitude)
{
    int size = sign_magnitude & 0x3F;
    return sign_magnitude & 0x40 ? -size : size;
}

void BitModel::send_through(uint64_t index)
{
    while (sent_end_ <= index) {
        sent_[sent_end_ % kRing] = idle_ ? 0 : static_cast<int8_t>(source_.next() ? 1 : -1);
        sent_end_++;
    }
}

double BitModel::summer(int ghf, int h1)
{
    const CursorSet& cursors = table_.cursors.at(nearest_[ghf & 15]);
    send_through(bit_ + lead_);

    double y = 0.0;
    for (size_t j = 0; j < cursors.values.size(); j++) {
        uint64_t index = bit_ + cursors.main - j;
        y += cursors.values[j] * sent_[index % kRing];
    }

    // each h1 DAC follows the other half's flop, which holds its decision for two UI
    double f = table_.settled_frac;
    y -= table_.h1_mv[h1] * (f * decided_[0] + (1.0 - f) * decided_[2]);
    return y + table_.noise_mv * noise_.next();
}

// Each latch leans half its split toward its own previous decision.
int BitModel::decide(int decision, double input, int code)
{
    double lean = 0.5 * table_.split_mv[decision] * last_[decision];
    double level = input + offset_code(code) * table_.ofs_step_mv[decision] - table_.offset_mv[decision];
    last_[decision] = level + lean > 0.0 ? 1 : -1;
    return last_[decision];
}

// The error stage samples the even summer output, so OFSE moves it too.
Word BitModel::next_word(const Codes& codes)
{
    Word word;
    for (int i = 0; i < 64; i++) {
        double y = summer(codes.ghf, codes.h1);
        bool even = i % 2 == 0;
        int decision = decide(even ? kEven : kOdd, y, even ? codes.ofse : codes.ofso);
        if (decision > 0)
            word.data |= 1ull << i;
        if (even) {
            double seen = y + offset_code(codes.ofse) * table_.ofs_step_mv[kEven] - table_.dlev_mv[codes.dlev];
            int error = decide(kError, seen, codes.ofsr);
            if (i % 8 == 0 && error > 0)
                word.err |= static_cast<uint8_t>(1u << (i / 8));
        }

        decided_[2] = decided_[1];
        decided_[1] = decided_[0];
        decided_[0] = decision;
        bit_++;
    }
    return word;
}

// -----------------------------------------------------------------------------
// Comparator
// -----------------------------------------------------------------------------
void Comparator::word_clock()
{
    if (settled_words_ < kMaxWords + 1)
        settled_words_++;
}

int Comparator::update(int trim, int trimen, int cmpclk)
{
    if (trim != trim_ || trimen != trimen_)
        settled_words_ = 0;
    trim_ = trim;
    trimen_ = trimen;

    if (!trimen)
        out_ = 0;
    else if (cmpclk && !cmpclk_ && settled_words_ >= table_.trim_settle_words)
        out_ = table_.cmp[trim & 63] == kEither ? static_cast<int>(splitmix64(draws_) >> 63)
                                                : table_.cmp[trim & 63];
    cmpclk_ = cmpclk;
    return out_;
}
