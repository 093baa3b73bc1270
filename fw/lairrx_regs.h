// =============================================================================
// lairrx_regs.h    rx_logic register map
// =============================================================================
#ifndef LAIRRX_REGS_H
#define LAIRRX_REGS_H

// -----------------------------------------------------------------------------
// Addresses
// -----------------------------------------------------------------------------
#define LAIRRX_ID                  0x00u
#define LAIRRX_CONTROL             0x04u
#define LAIRRX_STATUS              0x08u
#define LAIRRX_TRIM                0x0Cu
#define LAIRRX_CTLE                0x10u
#define LAIRRX_H1                  0x14u
#define LAIRRX_DLEV                0x18u
#define LAIRRX_TRIM_TIMEOUT        0x1Cu
#define LAIRRX_CTLE_TIMEOUT        0x20u
#define LAIRRX_LMS_TIMEOUT         0x24u
#define LAIRRX_PRBS_TIMEOUT        0x28u
#define LAIRRX_LMS_CONFIG          0x2Cu
#define LAIRRX_CTLE_CONFIG         0x30u
#define LAIRRX_CTLE_STEP           0x34u
#define LAIRRX_CTLE_RESULT         0x38u
#define LAIRRX_CTLE_EDGES          0x3Cu
#define LAIRRX_PRBS_CONFIG         0x40u
#define LAIRRX_PRBS_LENGTH         0x44u
#define LAIRRX_PRBS_ERRORS         0x48u
#define LAIRRX_PRBS_BITS           0x4Cu
#define LAIRRX_CYCLES              0x50u
#define LAIRRX_OFSE                0x54u
#define LAIRRX_OFSO                0x58u
#define LAIRRX_OFSR                0x5Cu
#define LAIRRX_OFS_TIMEOUT         0x60u
#define LAIRRX_OFS_CONFIG          0x64u
#define LAIRRX_OFS_RESULT          0x68u

#define LAIRRX_ID_VALUE            0x4C520001u

// -----------------------------------------------------------------------------
// CONTROL, self-clearing
// -----------------------------------------------------------------------------
#define LAIRRX_TRIM_START          (1u << 0)
#define LAIRRX_CTLE_START          (1u << 1)
#define LAIRRX_LMS_START           (1u << 2)
#define LAIRRX_PRBS_START          (1u << 3)
#define LAIRRX_OFS_START           (1u << 4)

// -----------------------------------------------------------------------------
// STATUS
// -----------------------------------------------------------------------------
#define LAIRRX_TRIM_DONE           (1u << 0)
#define LAIRRX_TRIM_TIMEDOUT       (1u << 1)
#define LAIRRX_CTLE_DONE           (1u << 2)
#define LAIRRX_CTLE_TIMEDOUT       (1u << 3)
#define LAIRRX_LMS_DONE            (1u << 4)
#define LAIRRX_LMS_TIMEDOUT        (1u << 5)
#define LAIRRX_PRBS_DONE           (1u << 6)
#define LAIRRX_PRBS_TIMEDOUT       (1u << 7)
#define LAIRRX_TRIM_BUSY           (1u << 8)
#define LAIRRX_CTLE_BUSY           (1u << 9)
#define LAIRRX_LMS_BUSY            (1u << 10)
#define LAIRRX_PRBS_BUSY           (1u << 11)
#define LAIRRX_PRBS_LOCK           (1u << 12)
#define LAIRRX_CTLE_CLOSED         (1u << 13)
#define LAIRRX_OFS_DONE            (1u << 14)
#define LAIRRX_OFS_TIMEDOUT        (1u << 15)
#define LAIRRX_OFS_BUSY            (1u << 16)

// -----------------------------------------------------------------------------
// Code and configuration fields
// -----------------------------------------------------------------------------
#define LAIRRX_CODE_MASK           0x3Fu
#define LAIRRX_GHF_MASK            0x0Fu
#define LAIRRX_GLF_SHIFT           4u
#define LAIRRX_GLF_MASK            0x07u

#define LAIRRX_LMS_UPDATES_MASK    0xFFFFu
#define LAIRRX_LMS_H1_SHIFT        16u
#define LAIRRX_LMS_DLEV_SHIFT      20u
#define LAIRRX_LMS_H1_ENABLE       (1u << 24)
#define LAIRRX_LMS_DLEV_ENABLE     (1u << 25)

#define LAIRRX_CTLE_BLANK_SHIFT    16u
#define LAIRRX_CTLE_BLANK_MASK     0xFFu

#define LAIRRX_RESULT_GHF_MASK     0x0Fu
#define LAIRRX_RESULT_EDGE_SHIFT   4u
#define LAIRRX_RESULT_CLOSED       (1u << 10)
#define LAIRRX_EDGE_SHIFT(n)       (8u * (n))

#define LAIRRX_OFS_MASK            0x7Fu
#define LAIRRX_OFS_SIGN            (1u << 6)
#define LAIRRX_OFS_WINDOW_MASK     0xFFu
#define LAIRRX_OFS_EVEN_DONE       (1u << 0)
#define LAIRRX_OFS_ODD_DONE        (1u << 1)
#define LAIRRX_OFS_ERROR_DONE      (1u << 2)

#define LAIRRX_PRBS_PRBS31         (1u << 0)
#define LAIRRX_PRBS_LOOPBACK       (1u << 1)
#define LAIRRX_PRBS_INJECT_SHIFT   16u

#endif
