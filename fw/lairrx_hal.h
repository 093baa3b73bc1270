// =============================================================================
// lairrx_hal.h    register access supplied by the platform
// =============================================================================
#ifndef LAIRRX_HAL_H
#define LAIRRX_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

uint32_t hal_read(uint32_t address);
void hal_write(uint32_t address, uint32_t value);

#ifdef __cplusplus
}
#endif

#endif
