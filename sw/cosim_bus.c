/* Ledam bus under cosimulation */

#define _XOPEN_SOURCE 700

#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "Vlng__Dpi.h"
#include "ledam.h"

#ifndef LEDAM_TRIM_PRESET
#define LEDAM_TRIM_PRESET 8u
#endif

#define BUS_PERIOD_NS 20.0
#define RESET_CYCLES 4u
#define RESET_HOLD_CYCLES 10u
#define STACK_BYTES (256u * 1024u)
#define STEP_POLL_LIMIT 2000u

/* One access on its way through the bus, or an idle cycle */
struct access {
    int pending;
    int idle;
    int write;
    unsigned address;
    uint16_t data;
    int err;
};

static ucontext_t sim_context, code_context;
static struct access request;
static int started, finished, was_locked;
static unsigned long released_cycles, bus_cycles, reset_left;
static enum ledam_outcome outcome;
static unsigned long traced = ~0ul;

static const char *const stage_names[16] = {
    "IDLE", "BIAS", "START", "BAND", "FREQ", "GAIN", "PHASE", "TRIM", "LOCKED", "PARK", "LOST",
    "FAIL", "12", "13", "14", "15"
};

static double now_us(void)
{
    return released_cycles * BUS_PERIOD_NS * 1e-3;
}

/* Print each change of STATUS.locked with busy clear, timed from reset release */
static void watch_lock(uint16_t status)
{
    int locked = (status & LEDAM_STATUS_LOCKED) && !(status & LEDAM_STATUS_BUSY);

    if (locked != was_locked)
        printf("cosim: %s at %.3f us after reset release\n", locked ? "locked" : "unlocked",
               now_us());
    was_locked = locked;
}

/* Hand the access to the simulator and wait for its result */
static int transfer(int write, unsigned address, uint16_t *data)
{
    request.pending = 1;
    request.idle = 0;
    request.write = write;
    request.address = address & 7u;
    request.data = write ? *data : 0;
    swapcontext(&code_context, &sim_context);
    if (!write) {
        *data = request.data;
        if (request.address == LEDAM_STATUS)
            watch_lock(*data);
    }
    return request.err;
}

static void idle_cycle(void)
{
    request.pending = 0;
    request.idle = 1;
    swapcontext(&code_context, &sim_context);
}

int ledam_write(unsigned address, uint16_t data)
{
    return transfer(1, address, &data);
}

int ledam_read(unsigned address, uint16_t *data)
{
    return transfer(0, address, data);
}

static unsigned setting(const char *name, unsigned fallback, unsigned low, unsigned high)
{
    const char *text = getenv(name);
    char *end;
    unsigned long value;

    if (text == NULL || *text == '\0')
        return fallback;
    value = strtoul(text, &end, 10);
    if (*end != '\0' || value < low || value > high) {
        fprintf(stderr, "cosim: %s=%s is not a number from %u to %u\n", name, text, low, high);
        exit(1);
    }
    return (unsigned)value;
}

/* Poll STATUS until the given time after reset release */
static void wait_until(double at_us)
{
    uint16_t status;

    while (now_us() < at_us)
        ledam_read(LEDAM_STATUS, &status);
}

static int wait_locked(void)
{
    uint16_t status = 0;
    unsigned polls;

    for (polls = 0; polls < STEP_POLL_LIMIT; polls++) {
        ledam_read(LEDAM_STATUS, &status);
        if ((status & LEDAM_STATUS_LOCKED) && !(status & LEDAM_STATUS_BUSY))
            return 1;
        if (status & (LEDAM_STATUS_CAL_FAIL | LEDAM_STATUS_TRIM_FAIL))
            return 0;
    }
    return 0;
}

/* Test script after the first lock: steps "TIME:ACTION" joined by ';', TIME in us after reset
   release, ACTION one of ratio=N, reset or end */
static void run_script(const char *script, unsigned n, unsigned trim)
{
    char copy[512], *step, *rest;
    struct ledam_result result;

    if (script == NULL || *script == '\0')
        return;
    if (strlen(script) >= sizeof copy) {
        fprintf(stderr, "cosim: test script too long\n");
        exit(1);
    }
    strcpy(copy, script);
    for (step = strtok_r(copy, ";", &rest); step != NULL; step = strtok_r(NULL, ";", &rest)) {
        char *action = strchr(step, ':');
        double at_us;

        if (action == NULL) {
            fprintf(stderr, "cosim: script step '%s' has no time\n", step);
            exit(1);
        }
        *action++ = '\0';
        at_us = strtod(step, NULL);
        if (now_us() > at_us)
            printf("cosim: step %s comes %.3f us late\n", action, now_us() - at_us);
        wait_until(at_us);
        printf("cosim: %.3f us: %s\n", now_us(), action);
        if (strncmp(action, "ratio=", 6) == 0) {
            uint16_t ctrl;

            n = (unsigned)atoi(action + 6);
            if (n < 6 || n > 8) {
                fprintf(stderr, "cosim: ratio %u is not 6 to 8\n", n);
                exit(1);
            }
            ctrl = (uint16_t)(LEDAM_CTRL_ENABLE | LEDAM_CTRL_OE |
                              ((n - 6u) << LEDAM_CTRL_RATIO_SHIFT));
            if (ledam_write(LEDAM_CTRL, ctrl))
                printf("cosim: ratio write refused\n");
            if (!wait_locked())
                printf("cosim: no lock at N = %u within %u polls\n", n, STEP_POLL_LIMIT);
        } else if (strcmp(action, "reset") == 0) {
            reset_left = RESET_HOLD_CYCLES;
            while (reset_left > 0)
                idle_cycle();
            for (unsigned k = 0; k < RESET_CYCLES; k++)
                idle_cycle();
            was_locked = 0;
            if (ledam_bringup(n, trim, &result) != LEDAM_LOCKED)
                printf("cosim: bring-up after reset ended %s\n", ledam_outcome_name(result.outcome));
        } else if (strcmp(action, "end") != 0) {
            fprintf(stderr, "cosim: unknown script action '%s'\n", action);
            exit(1);
        }
    }
}

static void run_bringup(void)
{
    struct ledam_result result;
    unsigned n = setting("LEDAM_RATIO", 8u, 6u, 8u);
    unsigned trim = setting("LEDAM_TRIM", LEDAM_TRIM_PRESET, 0u, 15u);

    outcome = ledam_bringup(n, trim, &result);
    if (outcome == LEDAM_LOCKED)
        run_script(getenv("LEDAM_SCRIPT"), n, trim);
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
           released_cycles, now_us(), stage_names[value >> 13],
           (value >> 9) & 0xful, (value >> 4) & 0x1ful, value & 0xful);
}

/* Called by the wrapper on every falling edge of bus_clk */
void ledam_bus_edge(svBit rst_n, const svBitVecVal *trace, const svBitVecVal *rdata, svBit err,
                    svBit *sel, svBit *we, svBitVecVal *addr, svBitVecVal *wdata, svBit *reset,
                    svBit *done)
{
    *sel = 0;
    *we = 0;
    *addr = 0;
    *wdata = 0;
    *reset = 0;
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
    if (reset_left > 0) {
        reset_left--;
        *reset = 1;
    }
    if (request.idle)
        return;
    *sel = 1;
    *we = (svBit)request.write;
    *addr = request.address;
    *wdata = request.data;
}
