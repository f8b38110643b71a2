/* -----------------------------------------------------------------------------
 * livqs.c : Livqs bring-up sequences
 * ----------------------------------------------------------------------------- */
#include "livqs.h"

#include <math.h>
#include <string.h>

#define FIELD(word, reg, name) \
    (((word) & LIVQS_##reg##_##name##_MASK) >> LIVQS_##reg##_##name##_SHIFT)
#define PLACE(value, reg, name) \
    (((uint32_t)(value) << LIVQS_##reg##_##name##_SHIFT) & LIVQS_##reg##_##name##_MASK)

/* -----------------------------------------------------------------------------
 * Names
 * ----------------------------------------------------------------------------- */

const char *livqs_status_name(int status)
{
    switch (status) {
    case LIVQS_OK:           return "OK";
    case LIVQS_OUT_OF_SPEC:  return "OUT_OF_SPEC";
    case LIVQS_UNDERFLOW:    return "UNDERFLOW";
    case LIVQS_OVERFLOW:     return "OVERFLOW";
    case LIVQS_NO_CLOCK:     return "NO_CLOCK";
    case LIVQS_LOCK_TIMEOUT: return "LOCK_TIMEOUT";
    default:                 return "UNKNOWN";
    }
}

int livqs_out_of_spec(unsigned mhz)
{
    return mhz < LIVQS_LOW_MHZ || mhz > LIVQS_HIGH_MHZ;
}

/* -----------------------------------------------------------------------------
 * Bus helpers
 * ----------------------------------------------------------------------------- */

static void pause(const struct livqs_platform *platform, struct livqs_result *result,
                  uint32_t cycles)
{
    platform->wait(platform->context, cycles);
    result->cycles += cycles;
}

static uint32_t read_status(const struct livqs_platform *platform, struct livqs_result *result)
{
    uint32_t word = platform->read(platform->context, LIVQS_STATUS_OFFSET);

    result->status_word = word;
    result->mode = FIELD(word, STATUS, MODE);
    return word;
}

/* NO_CLOCK is checked first, because the other fields hold their last
 * values while the clock is stopped. */
static int failure(uint32_t word)
{
    if (FIELD(word, STATUS, NO_CLOCK))
        return LIVQS_NO_CLOCK;
    if (FIELD(word, STATUS, UNDERFLOW))
        return LIVQS_UNDERFLOW;
    if (FIELD(word, STATUS, OVERFLOW))
        return LIVQS_OVERFLOW;
    return LIVQS_OK;
}

static int mode_in(unsigned mode, unsigned set)
{
    return (set >> mode) & 1u;
}

#define MODES(a, b, c) ((1u << (a)) | (1u << (b)) | (1u << (c)))

/* Polls STATUS until MODE is one of `set`, NO_CLOCK is seen or the bound
 * passes. A bound that passes reads as LOCK_TIMEOUT. */
static int wait_mode(const struct livqs_platform *platform, struct livqs_result *result,
                     unsigned set, uint32_t bound)
{
    uint32_t waited = 0;

    for (;;) {
        uint32_t word = read_status(platform, result);

        if (FIELD(word, STATUS, NO_CLOCK))
            return LIVQS_NO_CLOCK;
        if (mode_in(result->mode, set))
            return LIVQS_OK;
        if (waited >= bound)
            return LIVQS_LOCK_TIMEOUT;
        pause(platform, result, LIVQS_POLL_CYCLES);
        waited += LIVQS_POLL_CYCLES;
    }
}

static void decode(uint32_t word, unsigned *coarse, unsigned *fine, int published)
{
    if (published) {
        *coarse = FIELD(word, PUB, COARSE_PUB);
        *fine = FIELD(word, PUB, FINE_PUB);
    } else {
        *coarse = FIELD(word, LIVE, COARSE);
        *fine = FIELD(word, LIVE, FINE);
    }
}

/* -----------------------------------------------------------------------------
 * Code readback
 * ----------------------------------------------------------------------------- */

/* Each register is read in one access, so its coarse and fine codes come
 * from one snapshot of the register block. */
int livqs_read_codes(const struct livqs_platform *platform, struct livqs_codes *live,
                     struct livqs_codes *published)
{
    if (live) {
        uint32_t word = platform->read(platform->context, LIVQS_LIVE_OFFSET);
        decode(word, &live->coarse, &live->fine, 0);
    }
    if (published) {
        uint32_t word = platform->read(platform->context, LIVQS_PUB_OFFSET);
        decode(word, &published->coarse, &published->fine, 1);
    }
    return LIVQS_OK;
}

/* -----------------------------------------------------------------------------
 * FPC rule
 * ----------------------------------------------------------------------------- */

int livqs_fpc_pair(const struct livqs_fpc_row *rows, size_t count, unsigned tdc_code,
                   unsigned mhz, unsigned *fpc_even, unsigned *fpc_odd)
{
    const struct livqs_fpc_row *below = NULL;
    const struct livqs_fpc_row *above = NULL;
    size_t k;

    *fpc_even = LIVQS_FPC_FPC_EVEN_RESET;
    *fpc_odd = LIVQS_FPC_FPC_ODD_RESET;
    for (k = 0; k < count; k++) {
        const struct livqs_fpc_row *row = &rows[k];

        if (row->tdc_code != tdc_code)
            continue;
        if (row->low_mhz <= mhz && mhz <= row->high_mhz) {
            *fpc_even = row->fpc_even;
            *fpc_odd = row->fpc_odd;
            return 1;
        }
        if (row->high_mhz < mhz && (!below || row->high_mhz > below->high_mhz))
            below = row;
        if (row->low_mhz > mhz && (!above || row->low_mhz < above->low_mhz))
            above = row;
    }
    if (below && above) {
        /* rint rounds half to even, as the rule's own table code does */
        double weight = (double)(mhz - below->high_mhz) / (double)(above->low_mhz - below->high_mhz);
        *fpc_even = (unsigned)rint(below->fpc_even + ((double)above->fpc_even - below->fpc_even) * weight);
        *fpc_odd = (unsigned)rint(below->fpc_odd + ((double)above->fpc_odd - below->fpc_odd) * weight);
        return 1;
    }
    if (below || above) {
        const struct livqs_fpc_row *nearest = below ? below : above;
        *fpc_even = nearest->fpc_even;
        *fpc_odd = nearest->fpc_odd;
        return 1;
    }
    return 0;
}

static void write_fpc(const struct livqs_platform *platform, struct livqs_result *result,
                      const struct livqs_fpc_row *rows, size_t count, unsigned mhz)
{
    livqs_fpc_pair(rows, count, result->tdc_code, mhz, &result->fpc_even, &result->fpc_odd);
    platform->write(platform->context, LIVQS_FPC_OFFSET,
                    PLACE(result->fpc_even, FPC, FPC_EVEN) | PLACE(result->fpc_odd, FPC, FPC_ODD));
}

/* -----------------------------------------------------------------------------
 * Sequences
 * ----------------------------------------------------------------------------- */

int livqs_reset_enable(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status;

    platform->write(platform->context, LIVQS_CTRL_OFFSET, 0);
    status = wait_mode(platform, result, 1u << LIVQS_STATUS_MODE_OFF, LIVQS_MODE_CYCLES);
    if (status != LIVQS_OK)
        return status;

    /* CODE is written only while the logic is Off, and CODE_LOAD clear
     * keeps the TDC pass. */
    platform->write(platform->context, LIVQS_CODE_OFFSET, LIVQS_CODE_RESET);
    platform->write(platform->context, LIVQS_FPC_OFFSET, LIVQS_FPC_RESET);
    platform->write(platform->context, LIVQS_CTRL_OFFSET, PLACE(1, CTRL, ENABLE));
    return LIVQS_OK;
}

int livqs_coarse_load(const struct livqs_platform *platform, struct livqs_result *result)
{
    unsigned done = MODES(LIVQS_STATUS_MODE_SEARCH, LIVQS_STATUS_MODE_LOCKED,
                          LIVQS_STATUS_MODE_FAULT);
    int status = wait_mode(platform, result, done, LIVQS_MODE_CYCLES + LIVQS_TDC_PASS_CYCLES);
    unsigned fine;

    if (status != LIVQS_OK)
        return status;
    status = failure(result->status_word);
    if (status != LIVQS_OK)
        return status;
    decode(platform->read(platform->context, LIVQS_LIVE_OFFSET), &result->tdc_code, &fine, 0);
    return LIVQS_OK;
}

int livqs_wait_lock(const struct livqs_platform *platform, uint32_t bound,
                    struct livqs_result *result)
{
    uint32_t waited = 0;

    for (;;) {
        uint32_t word = read_status(platform, result);
        int status = failure(word);

        if (status != LIVQS_OK)
            return status;
        if (FIELD(word, STATUS, LOCK))
            return LIVQS_OK;
        if (waited >= bound)
            return LIVQS_LOCK_TIMEOUT;
        pause(platform, result, LIVQS_POLL_CYCLES);
        waited += LIVQS_POLL_CYCLES;
    }
}

int livqs_standby_enter(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status;

    platform->write(platform->context, LIVQS_CTRL_OFFSET,
                    PLACE(1, CTRL, ENABLE) | PLACE(1, CTRL, STANDBY));
    status = wait_mode(platform, result, 1u << LIVQS_STATUS_MODE_STANDBY, LIVQS_MODE_CYCLES);
    if (status == LIVQS_OK)
        livqs_read_codes(platform, &result->live, &result->published);
    return status;
}

int livqs_standby_exit(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status;

    platform->write(platform->context, LIVQS_CTRL_OFFSET, PLACE(1, CTRL, ENABLE));
    status = livqs_wait_lock(platform, LIVQS_RELOCK_CYCLES, result);
    livqs_read_codes(platform, &result->live, &result->published);
    return status;
}

static int finish(struct livqs_result *result, int status)
{
    if (status == LIVQS_OK && result->out_of_spec)
        status = LIVQS_OUT_OF_SPEC;
    result->status = status;
    return status;
}

/* Coarse load, FPC from the rule and lock, once the logic has left Preset */
static int calibrate(const struct livqs_platform *platform, unsigned mhz,
                     const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    uint32_t start = result->cycles;
    int status = livqs_coarse_load(platform, result);

    if (status != LIVQS_OK)
        return status;
    write_fpc(platform, result, rows, count, mhz);
    status = livqs_wait_lock(platform, LIVQS_LOCK_CYCLES - (result->cycles - start), result);
    livqs_read_codes(platform, &result->live, &result->published);
    return status;
}

int livqs_bringup(const struct livqs_platform *platform, unsigned requested_mhz,
                  const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    int status;

    memset(result, 0, sizeof *result);
    result->out_of_spec = livqs_out_of_spec(requested_mhz);
    status = livqs_reset_enable(platform, result);
    if (status == LIVQS_OK)
        status = calibrate(platform, requested_mhz, rows, count, result);
    return finish(result, status);
}

int livqs_change_frequency(const struct livqs_platform *platform, unsigned new_mhz,
                           livqs_retune_fn retune, const struct livqs_fpc_row *rows,
                           size_t count, struct livqs_result *result)
{
    uint32_t waited = 0;
    int status;

    memset(result, 0, sizeof *result);
    result->out_of_spec = livqs_out_of_spec(new_mhz);
    status = livqs_standby_enter(platform, result);
    if (status != LIVQS_OK)
        return finish(result, status);
    if (retune)
        retune(platform->context, new_mhz);

    platform->write(platform->context, LIVQS_CTRL_OFFSET, PLACE(1, CTRL, ENABLE));
    platform->write(platform->context, LIVQS_COMMAND_OFFSET, PLACE(1, COMMAND, RECALIBRATE));

    /* BUSY clears once the command has been taken in clk_ctrl. Four control
     * cycles later every snapshot shows the restarted sequence, so a mode
     * from before the command is never taken for the end of the pass. */
    for (;;) {
        uint32_t word = read_status(platform, result);

        if (FIELD(word, STATUS, NO_CLOCK))
            return finish(result, LIVQS_NO_CLOCK);
        if (!FIELD(word, STATUS, BUSY))
            break;
        if (waited >= LIVQS_MODE_CYCLES)
            return finish(result, LIVQS_LOCK_TIMEOUT);
        pause(platform, result, LIVQS_POLL_CYCLES);
        waited += LIVQS_POLL_CYCLES;
    }
    pause(platform, result, 4 * LIVQS_POLL_CYCLES);
    return finish(result, calibrate(platform, new_mhz, rows, count, result));
}
