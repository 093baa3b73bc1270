// =============================================================================
// train.h    lane training sequence and its error codes
// =============================================================================
#ifndef LAIRRX_TRAIN_H
#define LAIRRX_TRAIN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

enum lairrx_error {
    LAIRRX_OK               = 0,
    LAIRRX_ERR_TRIM_TIMEOUT = 1,
    LAIRRX_ERR_CTLE_TIMEOUT = 2,
    LAIRRX_ERR_CTLE_CLOSED  = 3,
    LAIRRX_ERR_LMS_TIMEOUT  = 4,
    LAIRRX_ERR_PRBS_TIMEOUT = 5,
    LAIRRX_ERR_PRBS_ERRORS  = 6,
    LAIRRX_ERR_LMS_RAIL     = 7,
    LAIRRX_ERR_OFS_TIMEOUT  = 8
};

// Time-outs and check length in clk_slow cycles. Their worst cases add up to
// 77,440 word clocks with the search's own, inside the training time.
#define LAIRRX_TRAIN_OFS_CYCLES     3000u
#define LAIRRX_TRAIN_TRIM_CYCLES    1000u
#define LAIRRX_TRAIN_CTLE_CYCLES    24576u
#define LAIRRX_TRAIN_LMS_CYCLES     4000u
#define LAIRRX_TRAIN_PRBS_CYCLES    4096u
#define LAIRRX_TRAIN_PRBS_LENGTH    2048u

// outcome of the coarse CTLE search
struct lairrx_search {
    uint32_t ghf;
    uint32_t edge;
    uint32_t edges[4];
    uint32_t closed;
};

int lairrx_train(void);

// single steps, each returning 0 or its own error code
void lairrx_set_timeouts(void);
int lairrx_offsets(void);
int lairrx_trim(void);
int lairrx_ctle_search(struct lairrx_search *search);
int lairrx_lms(void);
int lairrx_prbs_check(uint32_t prbs_config);

#ifdef __cplusplus
}
#endif

#endif
