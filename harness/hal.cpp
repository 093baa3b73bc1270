// =============================================================================
// hal.cpp    firmware register access on the simulated bus
// =============================================================================
#include "hal.h"

#include <cstdio>
#include <cstdlib>

#include "lairrx_hal.h"

namespace {
Lane* bus_lane = nullptr;

Lane& lane()
{
    if (!bus_lane) {
        std::fprintf(stderr, "harness: register access with no lane attached\n");
        std::exit(2);
    }
    return *bus_lane;
}
}  // namespace

void hal_attach(Lane* lane)
{
    bus_lane = lane;
}

extern "C" uint32_t hal_read(uint32_t address)
{
    return lane().read(address);
}

extern "C" void hal_write(uint32_t address, uint32_t value)
{
    lane().write(address, value);
}
