// =============================================================================
// train.c    offsets, trim, CTLE search, LMS and PRBS check
// =============================================================================
#include "train.h"

#include "lairrx_hal.h"
#include "lairrx_regs.h"

// Every poll is at least one clk_slow bus cycle, so this many polls outlast
// the engine's own time-out. Running out means the engine never answered.
#define POLL_MARGIN 256u

static int run_engine(uint32_t start, uint32_t done, uint32_t timed_out, uint32_t cycles)
{
    uint32_t polls;
    uint32_t status;

    hal_write(LAIRRX_CONTROL, start);
    for (polls = 0; polls < cycles + POLL_MARGIN; polls++) {
        status = hal_read(LAIRRX_STATUS);
        if (status & timed_out)
            return -1;
        if (status & done)
            return 0;
    }
    return -1;
}

void lairrx_set_timeouts(void)
{
    hal_write(LAIRRX_OFS_TIMEOUT, LAIRRX_TRAIN_OFS_CYCLES);
    hal_write(LAIRRX_TRIM_TIMEOUT, LAIRRX_TRAIN_TRIM_CYCLES);
    hal_write(LAIRRX_CTLE_TIMEOUT, LAIRRX_TRAIN_CTLE_CYCLES);
    hal_write(LAIRRX_LMS_TIMEOUT, LAIRRX_TRAIN_LMS_CYCLES);
    hal_write(LAIRRX_PRBS_TIMEOUT, LAIRRX_TRAIN_PRBS_CYCLES);
    hal_write(LAIRRX_PRBS_LENGTH, LAIRRX_TRAIN_PRBS_LENGTH);
}

// The far end must hold electrical idle until OFS_DONE is set.
int lairrx_offsets(void)
{
    if (run_engine(LAIRRX_OFS_START, LAIRRX_OFS_DONE, LAIRRX_OFS_TIMEDOUT,
                   hal_read(LAIRRX_OFS_TIMEOUT)) != 0)
        return LAIRRX_ERR_OFS_TIMEOUT;
    return LAIRRX_OK;
}

int lairrx_trim(void)
{
    if (run_engine(LAIRRX_TRIM_START, LAIRRX_TRIM_DONE, LAIRRX_TRIM_TIMEDOUT,
                   hal_read(LAIRRX_TRIM_TIMEOUT)) != 0)
        return LAIRRX_ERR_TRIM_TIMEOUT;
    return LAIRRX_OK;
}

int lairrx_ctle_search(struct lairrx_search *search)
{
    uint32_t result;
    uint32_t edges;
    int n;

    if (run_engine(LAIRRX_CTLE_START, LAIRRX_CTLE_DONE, LAIRRX_CTLE_TIMEDOUT,
                   hal_read(LAIRRX_CTLE_TIMEOUT)) != 0)
        return LAIRRX_ERR_CTLE_TIMEOUT;

    result = hal_read(LAIRRX_CTLE_RESULT);
    edges = hal_read(LAIRRX_CTLE_EDGES);
    search->ghf = result & LAIRRX_RESULT_GHF_MASK;
    search->edge = (result >> LAIRRX_RESULT_EDGE_SHIFT) & LAIRRX_CODE_MASK;
    search->closed = (result & LAIRRX_RESULT_CLOSED) != 0;
    for (n = 0; n < 4; n++)
        search->edges[n] = (edges >> LAIRRX_EDGE_SHIFT(n)) & LAIRRX_CODE_MASK;

    if (search->closed)
        return LAIRRX_ERR_CTLE_CLOSED;
    return LAIRRX_OK;
}

int lairrx_lms(void)
{
    if (run_engine(LAIRRX_LMS_START, LAIRRX_LMS_DONE, LAIRRX_LMS_TIMEDOUT,
                   hal_read(LAIRRX_LMS_TIMEOUT)) != 0)
        return LAIRRX_ERR_LMS_TIMEOUT;

    // A code left at its top means the DAC could not reach the cursor it
    // tracks. The PRBS check that follows is too short to see the eye that
    // remains, so the rail is reported here.
    if ((hal_read(LAIRRX_H1) & LAIRRX_CODE_MASK) == LAIRRX_CODE_MASK ||
        (hal_read(LAIRRX_DLEV) & LAIRRX_CODE_MASK) == LAIRRX_CODE_MASK)
        return LAIRRX_ERR_LMS_RAIL;
    return LAIRRX_OK;
}

int lairrx_prbs_check(uint32_t prbs_config)
{
    hal_write(LAIRRX_PRBS_CONFIG, prbs_config);
    if (run_engine(LAIRRX_PRBS_START, LAIRRX_PRBS_DONE, LAIRRX_PRBS_TIMEDOUT,
                   hal_read(LAIRRX_PRBS_TIMEOUT)) != 0)
        return LAIRRX_ERR_PRBS_TIMEOUT;

    if (!(hal_read(LAIRRX_STATUS) & LAIRRX_PRBS_LOCK) || hal_read(LAIRRX_PRBS_BITS) == 0)
        return LAIRRX_ERR_PRBS_TIMEOUT;
    if (hal_read(LAIRRX_PRBS_ERRORS) != 0)
        return LAIRRX_ERR_PRBS_ERRORS;
    return LAIRRX_OK;
}

int lairrx_train(void)
{
    struct lairrx_search search;
    int error;

    lairrx_set_timeouts();

    error = lairrx_offsets();
    if (error == LAIRRX_OK)
        error = lairrx_trim();
    if (error == LAIRRX_OK)
        error = lairrx_ctle_search(&search);
    if (error == LAIRRX_OK)
        error = lairrx_lms();
    if (error == LAIRRX_OK)
        error = lairrx_prbs_check(0u);
    return error;
}
