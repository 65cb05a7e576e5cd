/* Ledam bring-up */

#include <stdio.h>

#include "ledam.h"

/* Polls of STATUS before giving up, about 30 us at one read a 20 ns bus cycle */
#ifndef LEDAM_POLL_LIMIT
#define LEDAM_POLL_LIMIT 1500u
#endif

/* STATUS reads that must all show lock before the result counts */
#ifndef LEDAM_HOLD_POLLS
#define LEDAM_HOLD_POLLS 50u
#endif

const char *ledam_outcome_name(enum ledam_outcome outcome)
{
    switch (outcome) {
    case LEDAM_LOCKED:       return "locked";
    case LEDAM_CAL_FAIL:     return "cal_fail";
    case LEDAM_TRIM_FAIL:    return "trim_fail";
    case LEDAM_TIMEOUT:      return "time-out";
    case LEDAM_REFUSED:      return "write refused";
    case LEDAM_LOCK_LOST:    return "lock lost";
    case LEDAM_BAD_ARGUMENT: return "bad argument";
    }
    return "unknown";
}

static void print_status(unsigned polls, uint16_t status)
{
    printf("bringup: poll %u: STATUS 0x%02x%s%s%s%s%s%s\n", polls, status,
           status & LEDAM_STATUS_LOCKED ? " locked" : "",
           status & LEDAM_STATUS_REF_LOST ? " ref_lost" : "",
           status & LEDAM_STATUS_CAL_FAIL ? " cal_fail" : "",
           status & LEDAM_STATUS_TRIM_FAIL ? " trim_fail" : "",
           status & LEDAM_STATUS_BUSY ? " busy" : "",
           status & LEDAM_STATUS_BAD_WRITE ? " bad_write" : "");
}

/* Read STATUS, printing it whenever it changes */
static uint16_t poll_status(struct ledam_result *result)
{
    uint16_t status = 0;

    ledam_read(LEDAM_STATUS, &status);
    result->polls++;
    if (result->polls == 1 || status != result->status)
        print_status(result->polls, status);
    result->status = status;
    return status;
}

static enum ledam_outcome wait_not_busy(struct ledam_result *result)
{
    unsigned start = result->polls;

    while (poll_status(result) & LEDAM_STATUS_BUSY)
        if (result->polls - start >= LEDAM_POLL_LIMIT)
            return LEDAM_TIMEOUT;
    return LEDAM_LOCKED;
}

static enum ledam_outcome give_up(struct ledam_result *result, enum ledam_outcome outcome,
                                  const char *reason)
{
    result->outcome = outcome;
    printf("bringup: FAILED, %s: %s (STATUS 0x%02x after %u polls)\n",
           ledam_outcome_name(outcome), reason, result->status, result->polls);
    return outcome;
}

static void read_codes(struct ledam_result *result)
{
    uint16_t value;

    ledam_read(LEDAM_BAND, &value);
    result->band = value & 0xfu;
    ledam_read(LEDAM_GAIN, &value);
    result->gain = value & 0x1fu;
    ledam_read(LEDAM_TRIM, &value);
    result->trim = value & 0xfu;
    ledam_read(LEDAM_COUNT, &value);
    result->count = value & 0xfffu;
}

enum ledam_outcome ledam_bringup(unsigned n, unsigned trim_preset, struct ledam_result *result)
{
    uint16_t status, ctrl;
    unsigned start, hold;

    *result = (struct ledam_result){0};
    if (n < 6 || n > 8 || trim_preset > 15)
        return give_up(result, LEDAM_BAD_ARGUMENT, "N must be 6 to 8 and the trim preset 0 to 15");
    printf("bringup: N = %u, trim preset %u, poll limit %u\n", n, trim_preset, LEDAM_POLL_LIMIT);

    /* Write the trim preset once the bus is idle */
    if (wait_not_busy(result) != LEDAM_LOCKED)
        return give_up(result, LEDAM_TIMEOUT, "busy before the trim preset");
    if (ledam_write(LEDAM_TRIM, (uint16_t)trim_preset))
        return give_up(result, LEDAM_REFUSED, "TRIM write refused");
    printf("bringup: TRIM <- %u\n", trim_preset);

    /* Start the loop */
    if (wait_not_busy(result) != LEDAM_LOCKED)
        return give_up(result, LEDAM_TIMEOUT, "busy after the trim preset");
    ctrl = (uint16_t)(LEDAM_CTRL_ENABLE | LEDAM_CTRL_OE | ((n - 6u) << LEDAM_CTRL_RATIO_SHIFT));
    if (ledam_write(LEDAM_CTRL, ctrl))
        return give_up(result, LEDAM_REFUSED, "CTRL write refused");
    printf("bringup: CTRL <- 0x%04x (enable, oe, ratio %u)\n", ctrl, n - 6u);

    /* Poll until locked and idle */
    start = result->polls;
    for (;;) {
        status = poll_status(result);
        if (status & LEDAM_STATUS_CAL_FAIL)
            return give_up(result, LEDAM_CAL_FAIL, "a calibration stage failed");
        if (status & LEDAM_STATUS_TRIM_FAIL)
            return give_up(result, LEDAM_TRIM_FAIL, "the trim search reached code 0 or 15");
        if ((status & LEDAM_STATUS_LOCKED) && !(status & LEDAM_STATUS_BUSY))
            break;
        if (result->polls - start >= LEDAM_POLL_LIMIT)
            return give_up(result, LEDAM_TIMEOUT, "no lock within the poll limit");
    }
    printf("bringup: locked after %u polls from enable\n", result->polls - start);

    /* Wait for the first locked count */
    /* COUNT reads 0 until the first 128-cycle count in LOCKED is done. */
    start = result->polls;
    do {
        read_codes(result);
        status = poll_status(result);
        if (!(status & LEDAM_STATUS_LOCKED))
            return give_up(result, LEDAM_LOCK_LOST, "lock lost before the first count");
        if (result->polls - start >= LEDAM_POLL_LIMIT)
            return give_up(result, LEDAM_TIMEOUT, "no count while locked");
    } while (result->count == 0);

    /* Hold lock over a few more reads */
    for (hold = 0; hold < LEDAM_HOLD_POLLS; hold++)
        if (!(poll_status(result) & LEDAM_STATUS_LOCKED))
            return give_up(result, LEDAM_LOCK_LOST, "lock lost after the first count");
    read_codes(result);

    result->outcome = LEDAM_LOCKED;
    printf("bringup: LOCKED at N = %u after %u polls\n", n, result->polls);
    printf("bringup: band %u, gain %u, trim %u, count %u (%u expected)\n",
           result->band, result->gain, result->trim, result->count, 128u * n);
    return LEDAM_LOCKED;
}
