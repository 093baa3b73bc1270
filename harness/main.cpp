// =============================================================================
// main.cpp    logic harness command line and report
// =============================================================================
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <regex>
#include <string>
#include <vector>

#include "hal.h"
#include "lane.h"
#include "linktable.h"
#include "regcheck.h"

#include "lairrx_regs.h"
#include "train.h"

namespace {

const char* kUsage =
    "usage: harness --table FILE --seed N [--pattern prbs7|prbs31] [--inject N]\n"
    "               [--trace FILE] [--limit WORD_CLOCKS] [--run train|offsets|trim|ctle|prbs|regs]\n";

struct Arguments {
    std::string table;
    std::string run = "train";
    bool seeded = false;
    LaneOptions lane;
};

[[noreturn]] void usage_error(const std::string& message)
{
    std::fprintf(stderr, "harness: %s\n%s", message.c_str(), kUsage);
    std::exit(2);
}

uint64_t count(const std::string& option, const std::string& text, uint64_t most)
{
    static const std::regex digits("[0-9]{1,18}");
    if (!std::regex_match(text, digits))
        usage_error(option + " takes a whole number, not '" + text + "'");
    uint64_t value = std::stoull(text);
    if (value > most)
        usage_error(option + " " + text + " is above " + std::to_string(most));
    return value;
}

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (i + 1 >= argc)
            usage_error(option + " needs a value");
        std::string value = argv[++i];
        if (option == "--table") {
            arguments.table = value;
        } else if (option == "--seed") {
            arguments.lane.seed = count(option, value, UINT64_MAX);
            arguments.seeded = true;
        } else if (option == "--pattern") {
            if (value != "prbs7" && value != "prbs31")
                usage_error("--pattern is prbs7 or prbs31");
            arguments.lane.prbs_order = value == "prbs7" ? 7 : 31;
        } else if (option == "--inject") {
            arguments.lane.inject = static_cast<int>(count(option, value, kInjectMost));
        } else if (option == "--trace") {
            arguments.lane.trace = value;
        } else if (option == "--limit") {
            arguments.lane.limit = count(option, value, UINT32_MAX);
            if (arguments.lane.limit == 0)
                usage_error("--limit must be above 0");
        } else if (option == "--run") {
            if (value != "train" && value != "offsets" && value != "trim" && value != "ctle" && value != "prbs"
                && value != "regs")
                usage_error("--run is train, offsets, trim, ctle, prbs or regs");
            arguments.run = value;
        } else {
            usage_error("unknown option " + option);
        }
    }
    if (arguments.table.empty())
        usage_error("--table is required");
    arguments.lane.idle_until_offsets = arguments.run == "train" || arguments.run == "offsets";
    if (!arguments.seeded)
        usage_error("--seed is required");
    return arguments;
}

void print(const char* name, uint64_t value)
{
    std::printf("%s = %llu\n", name, static_cast<unsigned long long>(value));
}

}  // namespace

int main(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv);

    try {
        LinkTable table = read_link_table(arguments.table);
        if (table.trim_only && arguments.run != "trim")
            throw LinkTableError(arguments.table + ": a trim table runs --run trim only");
        Lane lane(table, arguments.lane);
        hal_attach(&lane);
        lane.reset();

        // one sequence
        int status = 0;
        std::vector<std::string> misses;
        int checks = 0;
        if (arguments.run == "train") {
            status = lairrx_train();
        } else if (arguments.run == "offsets") {
            lairrx_set_timeouts();
            status = lairrx_offsets();
        } else if (arguments.run == "trim") {
            lairrx_set_timeouts();
            status = lairrx_trim();
        } else if (arguments.run == "ctle") {
            lairrx_search search;
            lairrx_set_timeouts();
            status = lairrx_ctle_search(&search);
        } else if (arguments.run == "prbs") {
            lairrx_set_timeouts();
            status = lairrx_prbs_check(arguments.lane.prbs_order == 31 ? LAIRRX_PRBS_PRBS31 : 0u);
        } else {
            checks = check_registers(lane, misses);
        }
        uint64_t word_clocks = lane.word_clocks();
        Codes pins = lane.pins();

        // report, read after the sequence has returned
        if (arguments.run == "regs") {
            for (const std::string& miss : misses)
                std::printf("mismatch: %s\n", miss.c_str());
            print("regs_checked", static_cast<uint64_t>(checks));
            print("regs_errors", misses.size());
        } else {
            print("fw_status", static_cast<uint64_t>(status));
        }
        print("word_clocks", word_clocks);
        print("trim", pins.trim);
        print("trimen", pins.trimen);
        print("ghf", pins.ghf);
        print("glf", pins.glf);
        print("h1", pins.h1);
        print("dlev", pins.dlev);
        print("ofse", pins.ofse);
        print("ofso", pins.ofso);
        print("ofsr", pins.ofsr);
        print("ofs_word_clocks", lane.pattern_start());
        print("ofs_result", lane.read(LAIRRX_OFS_RESULT));
        print("status", lane.read(LAIRRX_STATUS));
        uint32_t result = lane.read(LAIRRX_CTLE_RESULT);
        print("ctle_result", result);
        uint32_t edges = lane.read(LAIRRX_CTLE_EDGES);
        for (int n = 0; n < 4; n++) {
            char name[16];
            std::snprintf(name, sizeof name, "ctle_edge%d", n);
            print(name, (edges >> LAIRRX_EDGE_SHIFT(n)) & LAIRRX_CODE_MASK);
        }
        print("prbs_errors", lane.read(LAIRRX_PRBS_ERRORS));
        print("prbs_bits", lane.read(LAIRRX_PRBS_BITS));
        print("injected", static_cast<uint64_t>(lane.injected()));
        print("cycles", lane.read(LAIRRX_CYCLES));
        std::fflush(stdout);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "harness: %s\n", error.what());
        return 1;
    }
    return 0;
}
