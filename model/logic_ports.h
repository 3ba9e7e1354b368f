// -----------------------------------------------------------------------------
// logic_ports.h   logic status ports the model reads
// -----------------------------------------------------------------------------
#pragma once

#define BEDEYE_FORCE_PORT force_sel
#define BEDEYE_DONE(top)  ((top)->done)
#define BEDEYE_STEP(top)  0
#define BEDEYE_FLAGS(top) 0u
