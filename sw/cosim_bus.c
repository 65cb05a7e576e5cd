/* Ledam bus under cosimulation */

#define _XOPEN_SOURCE 700

#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "Vlng__Dpi.h"
#include "ledam.h"

#ifndef LEDAM_TRIM_PRESET
#define LEDAM_TRIM_PRESET 12u
#endif

#define BUS_PERIOD_NS 20.0
#define RESET_CYCLES 4u
#define STACK_BYTES (256u * 1024u)

/* One access on its way through the bus */
struct access {
    int pending;
    int write;
    unsigned address;
    uint16_t data;
    int err;
};

static ucontext_t sim_context, code_context;
static struct access request;
static int started, finished;
static unsigned long released_cycles, bus_cycles;
static enum ledam_outcome outcome;
static unsigned long traced = ~0ul;

static const char *const stage_names[16] = {
    "IDLE", "BIAS", "START", "BAND", "FREQ", "GAIN", "PHASE", "TRIM", "LOCKED", "PARK", "LOST",
    "FAIL", "12", "13", "14", "15"
};

/* Hand the access to the simulator and wait for its result */
static int transfer(int write, unsigned address, uint16_t *data)
{
    request.pending = 1;
    request.write = write;
    request.address = address & 7u;
    request.data = write ? *data : 0;
    swapcontext(&code_context, &sim_context);
    if (!write)
        *data = request.data;
    return request.err;
}

int ledam_write(unsigned address, uint16_t data)
{
    return transfer(1, address, &data);
}

int ledam_read(unsigned address, uint16_t *data)
{
    return transfer(0, address, data);
}

static void run_bringup(void)
{
    struct ledam_result result;

    outcome = ledam_bringup(8, LEDAM_TRIM_PRESET, &result);
    finished = 1;
    swapcontext(&code_context, &sim_context);
}

static void start_bringup(void)
{
    void *stack = malloc(STACK_BYTES);

    if (stack == NULL || getcontext(&code_context) != 0) {
        fprintf(stderr, "cosim: no context for the bring-up code\n");
        exit(1);
    }
    code_context.uc_stack.ss_sp = stack;
    code_context.uc_stack.ss_size = STACK_BYTES;
    code_context.uc_link = NULL;
    makecontext(&code_context, run_bringup, 0);
    setvbuf(stdout, NULL, _IOLBF, 0);
    started = 1;
    printf("cosim: reset released, bring-up starts\n");
}

/* Print the sequencer stage and codes whenever they change */
static void trace_stage(svBitVecVal trace)
{
    unsigned long value = trace & 0x1fffful;

    if (value == traced)
        return;
    traced = value;
    printf("cosim: cycle %lu (%.2f us after reset release): %s, band %lu, gain %lu, trim %lu\n",
           released_cycles, released_cycles * BUS_PERIOD_NS * 1e-3, stage_names[value >> 13],
           (value >> 9) & 0xful, (value >> 4) & 0x1ful, value & 0xful);
}

/* Called by the wrapper on every falling edge of bus_clk */
void ledam_bus_edge(svBit rst_n, const svBitVecVal *trace, const svBitVecVal *rdata, svBit err,
                    svBit *sel, svBit *we, svBitVecVal *addr, svBitVecVal *wdata, svBit *done)
{
    *sel = 0;
    *we = 0;
    *addr = 0;
    *wdata = 0;
    *done = (svBit)finished;

    /* Hold off until the bus domain is out of reset */
    if (!rst_n) {
        if (started && !finished) {
            fprintf(stderr, "cosim: reset asserted during bring-up\n");
            exit(1);
        }
        released_cycles = 0;
        return;
    }
    ++released_cycles;
    if (started)
        trace_stage(*trace);
    if (finished || released_cycles <= RESET_CYCLES)
        return;
    if (!started)
        start_bringup();
    bus_cycles++;

    /* Finish the access driven one cycle ago */
    if (request.pending) {
        request.pending = 0;
        request.err = err;
        if (!request.write)
            request.data = (uint16_t)(*rdata & 0xffffu);
    }

    /* Run the bring-up code up to its next access */
    swapcontext(&sim_context, &code_context);
    if (finished) {
        printf("cosim: bring-up ended %s after %lu bus cycles (%.3f us from its start)\n",
               ledam_outcome_name(outcome), bus_cycles, bus_cycles * BUS_PERIOD_NS * 1e-3);
        *done = 1;
        return;
    }
    *sel = 1;
    *we = (svBit)request.write;
    *addr = request.address;
    *wdata = request.data;
}
