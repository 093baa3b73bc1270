// =============================================================================
// hal.h    attaches the firmware's register access to a lane
// =============================================================================
#ifndef HARNESS_HAL_H
#define HARNESS_HAL_H

#include "lane.h"

void hal_attach(Lane* lane);

#endif
