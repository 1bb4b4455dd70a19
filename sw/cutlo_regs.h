/* ------------------------------------------------------------------------
 * cutlo_regs.h   Cutlo register map and bus access
 * ------------------------------------------------------------------------ */
#ifndef CUTLO_REGS_H
#define CUTLO_REGS_H

#include <stdint.h>

/* ------------------------------------------------------------------------
 * Register map
 * ------------------------------------------------------------------------ */
#define CUTLO_REG_CTRL           0x0u
#define CUTLO_REG_STATUS         0x1u
#define CUTLO_REG_BANK           0x2u
#define CUTLO_REG_TAIL           0x3u
#define CUTLO_REG_ICP            0x4u
#define CUTLO_REG_COUNT          0x5u
#define CUTLO_REG_ID             0x6u

#define CUTLO_CTRL_EN            0x01u
#define CUTLO_CTRL_CAL_START     0x02u
#define CUTLO_CTRL_AUTO_RELOCK   0x04u

#define CUTLO_STATUS_LOCK        0x01u
#define CUTLO_STATUS_BUSY        0x02u
#define CUTLO_STATUS_OUT_OF_RANGE 0x04u
#define CUTLO_STATUS_AMP_ERROR   0x08u

#define CUTLO_BANK_MASK          0x3fu
#define CUTLO_TAIL_MASK          0x3fu
#define CUTLO_ICP_MASK           0x03u
#define CUTLO_ID_VALUE           0x4cu

/* ------------------------------------------------------------------------
 * Bus access
 * ------------------------------------------------------------------------ */
#ifdef CUTLO_MODEL

/* In the Verilator model every access takes one cycle of the logic clock,
 * served by the bus master of the testbench. */
uint8_t cutlo_bus_read(unsigned address);
void    cutlo_bus_write(unsigned address, uint8_t value);

static inline uint8_t cutlo_read(unsigned address)
{
    return cutlo_bus_read(address);
}

static inline void cutlo_write(unsigned address, uint8_t value)
{
    cutlo_bus_write(address, value);
}

#else

/* On the chip the block is memory mapped. The base address and the
 * register stride come from the SoC's build, so neither has a default. */
#ifndef CUTLO_BASE
#error "CUTLO_BASE (address of the Cutlo register block) must be defined"
#endif
#ifndef CUTLO_STRIDE
#error "CUTLO_STRIDE (bytes between Cutlo registers) must be defined"
#endif

static inline volatile uint8_t *cutlo_register(unsigned address)
{
    return (volatile uint8_t *)(uintptr_t)(CUTLO_BASE + (uintptr_t)address * CUTLO_STRIDE);
}

static inline uint8_t cutlo_read(unsigned address)
{
    return *cutlo_register(address);
}

static inline void cutlo_write(unsigned address, uint8_t value)
{
    *cutlo_register(address) = value;
}

#endif

#endif
