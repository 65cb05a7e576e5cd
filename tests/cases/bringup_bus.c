/* Scripted register bus for the bring-up tests */

#include <stdio.h>
#include <string.h>

#include "ledam.h"

static const char *scenario;
static int enabled;
static unsigned polls_after_enable, count_reads;

int ledam_write(unsigned address, uint16_t data)
{
    if (strcmp(scenario, "refused") == 0 && address == LEDAM_TRIM)
        return 1;
    if (address == LEDAM_CTRL && (data & LEDAM_CTRL_ENABLE))
        enabled = 1;
    return 0;
}

int ledam_read(unsigned address, uint16_t *data)
{
    switch (address) {
    case LEDAM_STATUS:
        if (!enabled || polls_after_enable++ < 20 || strcmp(scenario, "timeout") == 0)
            *data = enabled ? LEDAM_STATUS_BUSY : 0;
        else if (strcmp(scenario, "cal_fail") == 0)
            *data = LEDAM_STATUS_CAL_FAIL;
        else if (strcmp(scenario, "trim_fail") == 0)
            *data = LEDAM_STATUS_TRIM_FAIL;
        else if (strcmp(scenario, "lost") == 0 && count_reads > 2)
            *data = 0;
        else
            *data = LEDAM_STATUS_LOCKED;
        return 0;
    case LEDAM_BAND:  *data = 6; return 0;
    case LEDAM_GAIN:  *data = 8; return 0;
    case LEDAM_TRIM:  *data = 7; return 0;
    case LEDAM_COUNT: *data = count_reads++ < 3 ? 0 : 1024; return 0;
    default:          *data = 0; return 1;
    }
}

int main(int argc, char **argv)
{
    struct ledam_result result;

    scenario = argc > 1 ? argv[1] : "lock";
    return (int)ledam_bringup(8, 8, &result);
}
