// =============================================================================
// regcheck.h    register read-back and reset values
// =============================================================================
#ifndef HARNESS_REGCHECK_H
#define HARNESS_REGCHECK_H

#include <string>
#include <vector>

#include "lane.h"

// returns the number of checks made; each miss is one line in misses
int check_registers(Lane& lane, std::vector<std::string>& misses);

#endif
