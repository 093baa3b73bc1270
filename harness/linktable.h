// =============================================================================
// linktable.h    link table of one corner, strict reader
// =============================================================================
#ifndef HARNESS_LINKTABLE_H
#define HARNESS_LINKTABLE_H

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

constexpr int kCodes = 64;
constexpr int kGhfCodes = 16;
constexpr int kMaxCursors = 128;
constexpr int kMaxWords = 64;

// decisions, in the order of the offset lines
constexpr int kEven = 0;
constexpr int kOdd = 1;
constexpr int kError = 2;
constexpr int kDecisions = 3;

// A comparator left unresolved at its trip code in a noiseless transient is
// metastable, and noise settles it on silicon, so the harness draws it.
constexpr int kEither = 2;

struct CursorSet {
    int main = 0;
    std::vector<double> values;   // mV, c[main] the main cursor
};

struct LinkTable {
    std::string corner;
    std::string source;
    bool trim_only = false;         // scope trim: corner, source, trim_settle_words, cmp
    double settled_frac = 0.0;
    double noise_mv = 0.0;
    int latency_words = 0;
    int trim_settle_words = 0;
    std::array<int, kCodes> cmp{};
    std::array<double, kCodes> h1_mv{};
    std::array<double, kCodes> dlev_mv{};
    std::array<double, kDecisions> offset_mv{};          // threshold at code 0
    std::array<double, kDecisions> split_mv{};           // hysteresis, both sides together
    std::array<double, kDecisions> ofs_step_mv{1.0, 1.0, 1.0};
    std::map<int, CursorSet> cursors;
};

struct LinkTableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

LinkTable read_link_table(const std::string& path);

#endif
