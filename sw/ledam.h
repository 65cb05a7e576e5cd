/* Ledam registers and bring-up */

#ifndef LEDAM_H
#define LEDAM_H

#include <stdint.h>

enum ledam_register {
    LEDAM_CTRL = 0,
    LEDAM_STATUS = 1,
    LEDAM_BAND = 2,
    LEDAM_TRIM = 3,
    LEDAM_GAIN = 4,
    LEDAM_COUNT = 5
};

#define LEDAM_CTRL_ENABLE      0x0001u
#define LEDAM_CTRL_OE          0x0002u
#define LEDAM_CTRL_RATIO_SHIFT 2
#define LEDAM_CTRL_MANUAL      0x0010u
#define LEDAM_CTRL_RESTART     0x0020u

#define LEDAM_STATUS_LOCKED    0x0001u
#define LEDAM_STATUS_REF_LOST  0x0002u
#define LEDAM_STATUS_CAL_FAIL  0x0004u
#define LEDAM_STATUS_TRIM_FAIL 0x0008u
#define LEDAM_STATUS_BUSY      0x0010u
#define LEDAM_STATUS_BAD_WRITE 0x0020u

/* Bus access, one register a call; each returns the refusal flag (bus_err) */
int ledam_write(unsigned address, uint16_t data);
int ledam_read(unsigned address, uint16_t *data);

enum ledam_outcome {
    LEDAM_LOCKED = 0,
    LEDAM_CAL_FAIL,
    LEDAM_TRIM_FAIL,
    LEDAM_TIMEOUT,
    LEDAM_REFUSED,
    LEDAM_LOCK_LOST,
    LEDAM_BAD_ARGUMENT
};

struct ledam_result {
    enum ledam_outcome outcome;
    unsigned polls;
    uint16_t status;
    unsigned band;
    unsigned gain;
    unsigned trim;
    unsigned count;
};

const char *ledam_outcome_name(enum ledam_outcome outcome);
enum ledam_outcome ledam_bringup(unsigned n, unsigned trim_preset, struct ledam_result *result);

#endif
