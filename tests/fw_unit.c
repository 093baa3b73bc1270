// =============================================================================
// fw_unit.c    training firmware against a scripted register bus
// =============================================================================
#include <stdio.h>
#include <string.h>

#include "lairrx_hal.h"
#include "lairrx_regs.h"
#include "train.h"

enum outcome { DONE, TIMES_OUT, SILENT };

// -----------------------------------------------------------------------------
// Scripted bus
// -----------------------------------------------------------------------------
static struct {
    enum outcome offsets, trim, ctle, lms, prbs;
    uint32_t ctle_result;
    uint32_t prbs_lock;
    uint32_t prbs_errors;
    uint32_t prbs_bits;
    uint32_t status;
    uint32_t registers[0x70 / 4];
    unsigned long status_reads;
    uint32_t starts[8];
    int start_count;
} bus;

static uint32_t engine_bits(enum outcome outcome, uint32_t done, uint32_t timed_out)
{
    if (outcome == DONE)
        return done;
    return outcome == TIMES_OUT ? timed_out : 0u;
}

void hal_write(uint32_t address, uint32_t value)
{
    if (address != LAIRRX_CONTROL) {
        bus.registers[address / 4] = value;
        return;
    }
    if (bus.start_count < 8)
        bus.starts[bus.start_count++] = value;
    if (value & LAIRRX_OFS_START)
        bus.status |= engine_bits(bus.offsets, LAIRRX_OFS_DONE, LAIRRX_OFS_TIMEDOUT);
    if (value & LAIRRX_TRIM_START)
        bus.status |= engine_bits(bus.trim, LAIRRX_TRIM_DONE, LAIRRX_TRIM_TIMEDOUT);
    if (value & LAIRRX_CTLE_START)
        bus.status |= engine_bits(bus.ctle, LAIRRX_CTLE_DONE, LAIRRX_CTLE_TIMEDOUT);
    if (value & LAIRRX_LMS_START)
        bus.status |= engine_bits(bus.lms, LAIRRX_LMS_DONE, LAIRRX_LMS_TIMEDOUT);
    if (value & LAIRRX_PRBS_START)
        bus.status |= engine_bits(bus.prbs, LAIRRX_PRBS_DONE, LAIRRX_PRBS_TIMEDOUT) | bus.prbs_lock;
}

uint32_t hal_read(uint32_t address)
{
    switch (address) {
    case LAIRRX_STATUS:
        bus.status_reads++;
        return bus.status;
    case LAIRRX_CTLE_RESULT:
        return bus.ctle_result;
    case LAIRRX_CTLE_EDGES:
        return 0x11171B12u;
    case LAIRRX_PRBS_ERRORS:
        return bus.prbs_errors;
    case LAIRRX_PRBS_BITS:
        return bus.prbs_bits;
    default:
        return bus.registers[address / 4];
    }
}

static void healthy(void)
{
    memset(&bus, 0, sizeof bus);
    bus.ctle_result = 11u | 27u << 4;
    bus.prbs_lock = LAIRRX_PRBS_LOCK;
    bus.prbs_bits = 262144u;
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
static int failures;

static void expect(int got, int wanted, const char *what)
{
    if (got != wanted) {
        printf("FAIL %s: returned %d, expected %d\n", what, got, wanted);
        failures++;
    }
}

int main(void)
{
    struct lairrx_search search;

    healthy();
    expect(lairrx_train(), LAIRRX_OK, "every step done");
    expect((int)bus.registers[LAIRRX_TRIM_TIMEOUT / 4], 1000, "TRIM_TIMEOUT written");
    expect((int)bus.registers[LAIRRX_LMS_TIMEOUT / 4], 4000, "LMS_TIMEOUT written");
    expect((int)bus.registers[LAIRRX_PRBS_LENGTH / 4], 2048, "PRBS_LENGTH written");
    expect((int)bus.registers[LAIRRX_PRBS_CONFIG / 4], 0, "PRBS7 without loopback");
    expect((int)bus.registers[LAIRRX_OFS_TIMEOUT / 4], 3000, "OFS_TIMEOUT written");
    expect(bus.start_count, 5, "engines started");
    expect((int)bus.starts[0], (int)LAIRRX_OFS_START, "offset calibration first");
    expect((int)bus.starts[1], (int)LAIRRX_TRIM_START, "trim after the offsets");

    healthy();
    expect(lairrx_ctle_search(&search), LAIRRX_OK, "search alone");
    expect((int)search.ghf, 11, "best GHF from CTLE_RESULT");
    expect((int)search.edge, 27, "edge from CTLE_RESULT");
    expect((int)search.edges[0], 0x12, "edge of candidate 0");
    expect((int)search.edges[3], 0x11, "edge of candidate 3");

    healthy();
    bus.offsets = TIMES_OUT;
    expect(lairrx_train(), LAIRRX_ERR_OFS_TIMEOUT, "offset time-out");
    expect(bus.start_count, 1, "nothing started after an offset time-out");

    healthy();
    bus.offsets = SILENT;
    bus.trim = TIMES_OUT;
    expect(lairrx_train(), LAIRRX_ERR_OFS_TIMEOUT, "offset engine never answers");
    expect((int)bus.status_reads, 3000 + 256, "polls before giving up on the offsets");

    healthy();
    expect(lairrx_offsets(), LAIRRX_OK, "offsets alone");

    healthy();
    bus.trim = TIMES_OUT;
    expect(lairrx_train(), LAIRRX_ERR_TRIM_TIMEOUT, "trim time-out");

    healthy();
    bus.trim = SILENT;
    expect(lairrx_train(), LAIRRX_ERR_TRIM_TIMEOUT, "trim engine never answers");
    expect((int)bus.status_reads, 1 + 1000 + 256, "polls before giving up on trim, after one for the offsets");

    healthy();
    bus.ctle = TIMES_OUT;
    expect(lairrx_train(), LAIRRX_ERR_CTLE_TIMEOUT, "CTLE time-out");

    healthy();
    bus.ctle_result = 11u | LAIRRX_RESULT_CLOSED;
    expect(lairrx_train(), LAIRRX_ERR_CTLE_CLOSED, "eye closed at every candidate");

    healthy();
    bus.lms = SILENT;
    expect(lairrx_train(), LAIRRX_ERR_LMS_TIMEOUT, "LMS engine never answers");

    healthy();
    bus.registers[LAIRRX_H1 / 4] = 63u;
    expect(lairrx_train(), LAIRRX_ERR_LMS_RAIL, "h1 code left at its top");

    healthy();
    bus.registers[LAIRRX_DLEV / 4] = 63u;
    expect(lairrx_train(), LAIRRX_ERR_LMS_RAIL, "DLEV code left at its top");

    healthy();
    bus.registers[LAIRRX_H1 / 4] = 62u;
    bus.registers[LAIRRX_DLEV / 4] = 62u;
    expect(lairrx_train(), LAIRRX_OK, "codes one below the top");

    healthy();
    bus.prbs = TIMES_OUT;
    expect(lairrx_train(), LAIRRX_ERR_PRBS_TIMEOUT, "PRBS time-out");

    healthy();
    bus.prbs_lock = 0;
    expect(lairrx_train(), LAIRRX_ERR_PRBS_TIMEOUT, "PRBS done without lock");

    healthy();
    bus.prbs_errors = 1;
    expect(lairrx_train(), LAIRRX_ERR_PRBS_ERRORS, "one PRBS error");

    printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
