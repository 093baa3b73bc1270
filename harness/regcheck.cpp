// =============================================================================
// regcheck.cpp    register read-back and reset values
// =============================================================================
#include "regcheck.h"

#include <cstdint>
#include <cstdio>

#include "lairrx_regs.h"

namespace {

struct Register {
    uint32_t address;
    const char* name;
    uint32_t mask;
    uint32_t reset;
};

// reset value of the CTLE blanking count, in clk_slow cycles
constexpr uint32_t kBlankingReset = 12;

const Register kReadWrite[] = {
    {LAIRRX_TRIM,         "TRIM",         0x0000003Fu, 32},
    {LAIRRX_CTLE,         "CTLE",         0x0000007Fu, 8 | 4 << 4},
    {LAIRRX_H1,           "H1",           0x0000003Fu, 32},
    {LAIRRX_DLEV,         "DLEV",         0x0000003Fu, 32},
    {LAIRRX_TRIM_TIMEOUT, "TRIM_TIMEOUT", 0x0000FFFFu, 1000},
    {LAIRRX_CTLE_TIMEOUT, "CTLE_TIMEOUT", 0x000FFFFFu, 24576},
    {LAIRRX_LMS_TIMEOUT,  "LMS_TIMEOUT",  0x000FFFFFu, 8192},
    {LAIRRX_PRBS_TIMEOUT, "PRBS_TIMEOUT", 0x0000FFFFu, 4096},
    {LAIRRX_LMS_CONFIG,   "LMS_CONFIG",   0x03FFFFFFu, 8192 | 4 << 16 | 4 << 20 | 1 << 24 | 1 << 25},
    {LAIRRX_CTLE_CONFIG,  "CTLE_CONFIG",  0x00FFFFFFu, 3 | 7 << 4 | 11 << 8 | 15 << 12 | kBlankingReset << 16},
    {LAIRRX_CTLE_STEP,    "CTLE_STEP",    0x0000FFFFu, 512},
    {LAIRRX_PRBS_CONFIG,  "PRBS_CONFIG",  0xFFFF0003u, 0},
    {LAIRRX_PRBS_LENGTH,  "PRBS_LENGTH",  0x0000FFFFu, 2048},
    {LAIRRX_OFSE,         "OFSE",         0x0000007Fu, 0},
    {LAIRRX_OFSO,         "OFSO",         0x0000007Fu, 0},
    {LAIRRX_OFSR,         "OFSR",         0x0000007Fu, 0},
    {LAIRRX_OFS_TIMEOUT,  "OFS_TIMEOUT",  0x0000FFFFu, 3000},
    {LAIRRX_OFS_CONFIG,   "OFS_CONFIG",   0x000000FFu, 8},
};

const Register kReadOnly[] = {
    {LAIRRX_ID,           "ID",           0xFFFFFFFFu, LAIRRX_ID_VALUE},
    {LAIRRX_CONTROL,      "CONTROL",      0xFFFFFFFFu, 0},
    {LAIRRX_STATUS,       "STATUS",       0xFFFFFFFFu, 0},
    {LAIRRX_CTLE_RESULT,  "CTLE_RESULT",  0xFFFFFFFFu, 8},   // best GHF at the GHF reset code
    {LAIRRX_CTLE_EDGES,   "CTLE_EDGES",   0xFFFFFFFFu, 0},
    {LAIRRX_PRBS_ERRORS,  "PRBS_ERRORS",  0xFFFFFFFFu, 0},
    {LAIRRX_PRBS_BITS,    "PRBS_BITS",    0xFFFFFFFFu, 0},
    {LAIRRX_OFS_RESULT,   "OFS_RESULT",   0xFFFFFFFFu, 0},
};

const uint32_t kPatterns[] = {0xFFFFFFFFu, 0xA5A5A5A5u, 0x5A5A5A5Au, 0x00000000u};

class Checker {
public:
    Checker(Lane& lane, std::vector<std::string>& misses) : lane_(lane), misses_(misses) {}

    void expect(const char* what, uint32_t got, uint32_t wanted)
    {
        checks++;
        if (got == wanted)
            return;
        char line[160];
        std::snprintf(line, sizeof line, "%s read 0x%08X, expected 0x%08X", what, got, wanted);
        misses_.push_back(line);
    }

    void expect_register(const Register& reg, const char* when, uint32_t wanted)
    {
        char what[80];
        std::snprintf(what, sizeof what, "%s %s", reg.name, when);
        expect(what, lane_.read(reg.address), wanted);
    }

    // the code registers drive the analog pins
    void expect_pins(const char* when)
    {
        uint32_t trim = lane_.read(LAIRRX_TRIM);
        uint32_t ctle = lane_.read(LAIRRX_CTLE);
        uint32_t h1 = lane_.read(LAIRRX_H1);
        uint32_t dlev = lane_.read(LAIRRX_DLEV);
        uint32_t ofse = lane_.read(LAIRRX_OFSE);
        uint32_t ofso = lane_.read(LAIRRX_OFSO);
        uint32_t ofsr = lane_.read(LAIRRX_OFSR);
        Codes pins = lane_.pins();
        char what[80];
        std::snprintf(what, sizeof what, "pin trim %s", when);
        expect(what, static_cast<uint32_t>(pins.trim), trim & 0x3Fu);
        std::snprintf(what, sizeof what, "pin ghf %s", when);
        expect(what, static_cast<uint32_t>(pins.ghf), ctle & 0x0Fu);
        std::snprintf(what, sizeof what, "pin glf %s", when);
        expect(what, static_cast<uint32_t>(pins.glf), (ctle >> 4) & 0x07u);
        std::snprintf(what, sizeof what, "pin h1 %s", when);
        expect(what, static_cast<uint32_t>(pins.h1), h1 & 0x3Fu);
        std::snprintf(what, sizeof what, "pin dlev %s", when);
        expect(what, static_cast<uint32_t>(pins.dlev), dlev & 0x3Fu);
        std::snprintf(what, sizeof what, "pin ofse %s", when);
        expect(what, static_cast<uint32_t>(pins.ofse), ofse & 0x7Fu);
        std::snprintf(what, sizeof what, "pin ofso %s", when);
        expect(what, static_cast<uint32_t>(pins.ofso), ofso & 0x7Fu);
        std::snprintf(what, sizeof what, "pin ofsr %s", when);
        expect(what, static_cast<uint32_t>(pins.ofsr), ofsr & 0x7Fu);
        std::snprintf(what, sizeof what, "pin trimen %s", when);
        expect(what, static_cast<uint32_t>(pins.trimen), 0);
    }

    int checks = 0;

private:
    Lane& lane_;
    std::vector<std::string>& misses_;
};

}  // namespace

int check_registers(Lane& lane, std::vector<std::string>& misses)
{
    Checker check(lane, misses);

    // reset values
    for (const Register& reg : kReadWrite)
        check.expect_register(reg, "at reset", reg.reset);
    for (const Register& reg : kReadOnly)
        check.expect_register(reg, "at reset", reg.reset);
    check.expect_pins("at reset");

    // CYCLES gains two word clocks a bus cycle
    uint32_t first = lane.read(LAIRRX_CYCLES);
    uint32_t second = lane.read(LAIRRX_CYCLES);
    check.expect("CYCLES step over one read", second - first, 2);
    uint64_t behind = lane.word_clocks() - first;
    check.expect("CYCLES 1 to 8 word clocks behind the bench's count", behind >= 1 && behind <= 8, 1);

    // patterns through every RW register
    for (const Register& reg : kReadWrite) {
        for (uint32_t pattern : kPatterns) {
            char when[40];
            std::snprintf(when, sizeof when, "after writing 0x%08X", pattern);
            lane.write(reg.address, pattern);
            check.expect_register(reg, when, pattern & reg.mask);
        }
        check.expect_pins("after the patterns");
    }

    // a value of its own in each, so that no address aliases another
    for (size_t i = 0; i < sizeof kReadWrite / sizeof kReadWrite[0]; i++)
        lane.write(kReadWrite[i].address, 0x9E3779B9u * static_cast<uint32_t>(i + 1));
    for (size_t i = 0; i < sizeof kReadWrite / sizeof kReadWrite[0]; i++)
        check.expect_register(kReadWrite[i], "with every register written",
                              (0x9E3779B9u * static_cast<uint32_t>(i + 1)) & kReadWrite[i].mask);
    check.expect_pins("with every register written");

    // writes to read-only registers change nothing; CONTROL only takes zero here
    for (const Register& reg : kReadOnly) {
        lane.write(reg.address, reg.address == LAIRRX_CONTROL ? 0u : 0xFFFFFFFFu);
        check.expect_register(reg, "after a write", reg.reset);
    }

    // reset values back
    for (const Register& reg : kReadWrite) {
        lane.write(reg.address, reg.reset);
        check.expect_register(reg, "restored", reg.reset);
    }
    return check.checks;
}
