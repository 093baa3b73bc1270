// =============================================================================
// harness_unit.cpp    bit model and link table reader known answers
// =============================================================================
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "bitmodel.h"
#include "linktable.h"

namespace {

int failures = 0;

void expect(bool ok, const std::string& what)
{
    if (!ok) {
        std::printf("FAIL %s\n", what.c_str());
        failures++;
    }
}

// one cursor set at GHF 0, 1 mV a code on H1 and 2 mV a code on DLEV
LinkTable flat_table(std::vector<double> values, int main, double noise_mv, double settled_frac)
{
    LinkTable table;
    table.corner = "tt";
    table.source = "cases";
    table.settled_frac = settled_frac;
    table.noise_mv = noise_mv;
    table.trim_settle_words = 4;
    for (int code = 0; code < kCodes; code++) {
        table.cmp[code] = code < 26;
        table.h1_mv[code] = code;
        table.dlev_mv[code] = 2.0 * code;
    }
    table.cursors[0] = CursorSet{main, values};
    return table;
}

// sent bits as 0/1, from the first bit the model receives
std::vector<int> sent_bits(int order, uint32_t state, size_t count)
{
    Prbs source(order, state);
    std::vector<int> bits;
    for (int i = 0; i < kMaxCursors; i++)
        source.next();
    for (size_t i = 0; i < count; i++)
        bits.push_back(source.next());
    return bits;
}

struct Received {
    std::vector<int> data;
    std::vector<int> err;   // -1 where no error latch decides
};

Received receive(BitModel& model, Codes codes, int words)
{
    Received out;
    for (int w = 0; w < words; w++) {
        Word word = model.next_word(codes);
        for (int i = 0; i < 64; i++) {
            out.data.push_back(static_cast<int>((word.data >> i) & 1));
            out.err.push_back(i % 8 == 0 ? (word.err >> (i / 8)) & 1 : -1);
        }
    }
    return out;
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
void test_prbs()
{
    Prbs prbs7(7, 0x7F);
    std::string first;
    for (int i = 0; i < 24; i++)
        first += static_cast<char>('0' + prbs7.next());
    expect(first == "000000100000110000101000", "PRBS7 first bits from all ones: " + first);

    Prbs prbs31(31, 0x1234567u);
    std::vector<int> bits;
    for (int i = 0; i < 2000; i++)
        bits.push_back(prbs31.next());
    bool recurrence = true;
    for (size_t n = 31; n < bits.size(); n++)
        recurrence = recurrence && bits[n] == (bits[n - 31] ^ bits[n - 28]);
    expect(recurrence, "PRBS31 obeys b[n] = b[n-31] ^ b[n-28]");
}

void test_clean_bits()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    BitModel model(table, 7, 1);
    Codes codes;
    codes.dlev = 25;   // 50 mV
    Received got = receive(model, codes, 100);
    std::vector<int> sent = sent_bits(7, 0x7F, got.data.size());
    expect(got.data == sent, "noiseless bits equal the PRBS7 sent");
    bool errors = true;
    for (size_t k = 0; k < sent.size(); k++)
        if (got.err[k] >= 0)
            errors = errors && got.err[k] == sent[k];
    expect(errors, "error latch above 50 mV follows the bit at 100 mV cursors");
}

// y = 100 b[k] - 60 (f d[k-1] + (1-f) d[k-3]); a 1 is above 50 mV only when the tap's bit was 0
void test_h1_taps()
{
    for (double settled : {1.0, 0.0}) {
        LinkTable table = flat_table({100.0}, 0, 0.0, settled);
        BitModel model(table, 7, 1);
        Codes codes;
        codes.h1 = 60;
        codes.dlev = 25;
        Received got = receive(model, codes, 100);
        int tap = settled == 1.0 ? 1 : 3;
        bool follows = true;
        int judged = 0;
        for (size_t k = 8; k < got.data.size(); k++) {
            if (got.err[k] < 0)
                continue;
            int wanted = got.data[k] && !got.data[k - tap];
            follows = follows && got.err[k] == wanted;
            judged++;
        }
        expect(follows && judged > 700, "h1 acts on d[k-" + std::to_string(tap) + "] with settled_frac "
                                             + std::to_string(settled));
    }
}

// y = 20 b[k+1] + 100 b[k]: a 1 is above 110 mV only when the next bit is 1
void test_precursor()
{
    LinkTable table = flat_table({20.0, 100.0}, 1, 0.0, 1.0);
    BitModel model(table, 7, 1);
    Codes codes;
    codes.dlev = 55;
    Received got = receive(model, codes, 100);
    bool follows = true;
    for (size_t k = 0; k + 1 < got.data.size(); k++)
        if (got.err[k] >= 0)
            follows = follows && got.err[k] == (got.data[k] && got.data[k + 1]);
    expect(follows, "the cursor before MAIN multiplies the next bit");
}

// 10 mV cursor in 10 mV rms noise: P(correct) = Phi(1) = 0.8413
void test_noise()
{
    LinkTable table = flat_table({10.0}, 0, 10.0, 1.0);
    BitModel model(table, 7, 99);
    Received got = receive(model, Codes{}, 2000);
    std::vector<int> sent = sent_bits(7, 0x7F, got.data.size());
    int right = 0;
    for (size_t k = 0; k < sent.size(); k++)
        right += got.data[k] == sent[k];
    double fraction = static_cast<double>(right) / sent.size();
    expect(std::fabs(fraction - 0.8413) < 0.006, "fraction of correct bits " + std::to_string(fraction)
                                                     + " with noise at the cursor");

    BitModel again(table, 7, 99);
    expect(receive(again, Codes{}, 2000).data == got.data, "same seed, same bits");
}

void test_nearest_code()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    table.cursors.clear();
    table.cursors[3] = CursorSet{0, {100.0}};
    table.cursors[11] = CursorSet{0, {100.0}};
    BitModel model(table, 7, 1);
    expect(model.cursor_code(0) == 3 && model.cursor_code(7) == 3 && model.cursor_code(8) == 11
               && model.cursor_code(15) == 11,
           "a missing GHF code takes the nearest present, the lower on a tie");
}

void test_comparator()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    Comparator comparator(table, 1);
    expect(comparator.update(20, 1, 0) == 0, "comparator starts at 0");
    expect(comparator.update(20, 1, 1) == 0, "comparator holds when clocked before settling");
    comparator.update(20, 1, 0);
    for (int i = 0; i < 4; i++)
        comparator.word_clock();
    expect(comparator.update(20, 1, 1) == 1, "comparator reads 1 below the trimmed code");
    comparator.update(30, 1, 0);
    for (int i = 0; i < 3; i++)
        comparator.word_clock();
    expect(comparator.update(30, 1, 1) == 1, "comparator holds three words after a TRIM change");
    comparator.update(30, 1, 0);
    comparator.word_clock();
    expect(comparator.update(30, 1, 1) == 0, "comparator reads 0 above the trimmed code");
    expect(comparator.update(30, 0, 0) == 0, "comparator reads 0 with TRIMEN off");
}

// Idle input and no noise: the even decision is sign(code step - offset), the
// error decision sign(OFSE step + OFSR step - offset - DLEV)
void test_offset_terms()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    table.offset_mv = {5.0, -3.0, 3.0};
    table.ofs_step_mv = {1.0, 0.5, 2.0};
    BitModel model(table, 7, 1);
    model.hold_idle();

    Codes codes;
    codes.ofse = 4;           // 4 mV, 1 mV short of the even offset
    codes.ofso = 0x40 | 5;    // -2.5 mV, 0.5 mV above the odd offset
    codes.ofsr = 0x40 | 0;    // -0 reads as 0
    Received got = receive(model, codes, 4);
    bool even_low = true, odd_high = true, error_high = true;
    for (size_t k = 0; k < got.data.size(); k++) {
        if (k % 2 == 0)
            even_low = even_low && got.data[k] == 0;
        else
            odd_high = odd_high && got.data[k] == 1;
        if (got.err[k] >= 0)
            error_high = error_high && got.err[k] == 1;
    }
    expect(even_low, "even decision below its offset at idle");
    expect(odd_high, "odd decision above its offset at idle, sign bit read");
    expect(error_high, "error decision moved by OFSE, 4 mV against its 3 mV offset at DLEV 0");

    codes.ofse = 5;
    codes.ofsr = 0x40 | 1;    // 5 - 2 - 3 = 0, not above
    got = receive(model, codes, 2);
    bool error_low = true;
    for (int value : got.err)
        error_low = error_low && value != 1;
    expect(error_low, "error decision at exactly its threshold reads 0");
}

// Split of 6 mV: a latch that held 1 still reads 1 2 mV below its offset,
// and one that held 0 still reads 0 2 mV above it.
void test_hysteresis_split()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    table.offset_mv = {10.0, 10.0, 10.0};
    table.split_mv = {6.0, 6.0, 6.0};
    BitModel model(table, 7, 1);
    model.hold_idle();

    Codes codes;
    codes.ofse = codes.ofso = 12;     // 2 mV above, from a held 0
    Received got = receive(model, codes, 2);
    expect(got.data[0] == 0 && got.data.back() == 0, "held 0 stays 2 mV above the offset");

    codes.ofse = codes.ofso = 14;     // 4 mV above flips it
    got = receive(model, codes, 1);
    expect(got.data[0] == 1 && got.data[1] == 1, "4 mV above the offset reads 1");

    codes.ofse = codes.ofso = 8;      // 2 mV below, from a held 1
    got = receive(model, codes, 2);
    expect(got.data[0] == 1 && got.data.back() == 1, "held 1 stays 2 mV below the offset");
}

// the pattern reaches the decisions only after the far end leaves idle
void test_idle_then_pattern()
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    table.offset_mv = {-1.0, -1.0, -1.0};
    BitModel model(table, 7, 1);
    model.hold_idle();
    Received idle = receive(model, Codes{}, 2);
    bool ones = true;
    for (int bit : idle.data)
        ones = ones && bit == 1;
    expect(ones, "idle input decided by the offset alone");

    model.start_pattern();
    Received sent = receive(model, Codes{}, 8);
    int zeros = 0;
    for (int bit : sent.data)
        zeros += bit == 0;
    expect(zeros > 200 && zeros < 312, "pattern decided after the start, " + std::to_string(zeros) + " zeros in 512");
}

// a decision drawn at a metastable code, and the same draws from the same seed
std::vector<int> metastable_decisions(uint64_t seed, int count)
{
    LinkTable table = flat_table({100.0}, 0, 0.0, 1.0);
    table.cmp[26] = kEither;
    Comparator comparator(table, seed);
    std::vector<int> decided;
    comparator.update(26, 1, 0);
    for (int i = 0; i < 4; i++)
        comparator.word_clock();
    for (int i = 0; i < count; i++) {
        decided.push_back(comparator.update(26, 1, 1));
        comparator.update(26, 1, 0);
    }
    return decided;
}

void test_metastable_code()
{
    std::vector<int> decided = metastable_decisions(5, 64);
    int ones = 0;
    for (int value : decided)
        ones += value;
    expect(ones > 16 && ones < 48, "a metastable code is drawn either way, " + std::to_string(ones) + " ones in 64");
    expect(metastable_decisions(5, 64) == decided, "same seed, same draws at a metastable code");
    expect(metastable_decisions(6, 64) != decided, "another seed, other draws at a metastable code");
}

}  // namespace

// -----------------------------------------------------------------------------
// harness_unit             the known answers above
// harness_unit read FILE   read a link table and print its size
// -----------------------------------------------------------------------------
int main(int argc, char** argv)
{
    if (argc == 3 && std::string(argv[1]) == "read") {
        try {
            LinkTable table = read_link_table(argv[2]);
            int either = 0;
            for (int value : table.cmp)
                either += value == kEither;
            std::printf("trim_only = %d\ncmp_either = %d\ncursors = %zu\n", table.trim_only ? 1 : 0, either,
                        table.cursors.size());
            if (!table.trim_only)
                std::printf("latency_words = %d\nmain_mv = %g\n", table.latency_words,
                            table.cursors.begin()->second.values[table.cursors.begin()->second.main]);
            return 0;
        } catch (const LinkTableError& error) {
            std::printf("error: %s\n", error.what());
            return 1;
        }
    }
    if (argc != 1) {
        std::fprintf(stderr, "usage: harness_unit [read FILE]\n");
        return 2;
    }

    test_prbs();
    test_clean_bits();
    test_h1_taps();
    test_precursor();
    test_noise();
    test_nearest_code();
    test_comparator();
    test_metastable_code();
    test_offset_terms();
    test_hysteresis_split();
    test_idle_then_pattern();
    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
