/* ------------------------------------------------------------------------
 * cutlo_bus.c   DPI bus master side of the bring-up code
 * ------------------------------------------------------------------------ */
/* ucontext is an XSI interface, hidden in strict C without this */
#define _XOPEN_SOURCE 700

#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "cutlo_bringup.h"
#include "cutlo_regs.h"

/* The bring-up code runs as a coroutine of the testbench's bus master.
 * Each register access hands control back to the bus master, which
 * resumes the code one logic cycle later with the read data, so the code
 * advances with simulated time and the run does not depend on threads. */
#define BUS_STACK_BYTES (256u * 1024u)

/* A model built with CUTLO_BUS_RECALIBRATE=1 calibrates again after lock */
#ifndef CUTLO_BUS_RECALIBRATE
#define CUTLO_BUS_RECALIBRATE 0
#endif

static ucontext_t bus_context;
static ucontext_t code_context;
static char      *code_stack;
static int        started;
static int        finished;

static unsigned   request_address;
static uint8_t    request_data;
static int        request_write;
static uint8_t    response_data;

static void run_code(void)
{
    cutlo_bringup(CUTLO_BUS_RECALIBRATE);
    finished = 1;
    request_write = 0;
    swapcontext(&code_context, &bus_context);
}

static void hand_over(void)
{
    swapcontext(&code_context, &bus_context);
}

/* ------------------------------------------------------------------------
 * Register access from the bring-up code
 * ------------------------------------------------------------------------ */
uint8_t cutlo_bus_read(unsigned address)
{
    request_address = address;
    request_data = 0;
    request_write = 0;
    hand_over();
    return response_data;
}

void cutlo_bus_write(unsigned address, uint8_t value)
{
    request_address = address;
    request_data = value;
    request_write = 1;
    hand_over();
}

/* ------------------------------------------------------------------------
 * Bus cycle, called by the bus master on each falling logic clock edge
 * ------------------------------------------------------------------------ */
/* rdata answers the request of the previous call. */
void cutlo_bus_cycle(uint8_t rdata, uint8_t *address, uint8_t *wdata,
                     uint8_t *write, uint8_t *done)
{
    if (!started) {
        code_stack = malloc(BUS_STACK_BYTES);
        if (code_stack == NULL || getcontext(&code_context) != 0) {
            fprintf(stderr, "cutlo_bus: cannot set up the bring-up code\n");
            exit(1);
        }
        code_context.uc_stack.ss_sp = code_stack;
        code_context.uc_stack.ss_size = BUS_STACK_BYTES;
        code_context.uc_link = NULL;
        makecontext(&code_context, run_code, 0);
        started = 1;
    }
    if (!finished) {
        response_data = rdata;
        swapcontext(&bus_context, &code_context);
    }
    *address = (uint8_t)(finished ? 0u : request_address);
    *wdata = finished ? 0u : request_data;
    *write = (uint8_t)(!finished && request_write);
    *done = (uint8_t)finished;
}
