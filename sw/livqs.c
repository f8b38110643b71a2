/* -----------------------------------------------------------------------------
 * livqs.c : Livqs bring-up sequences
 * ----------------------------------------------------------------------------- */
#include "livqs.h"

#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#define FIELD(word, reg, name) \
    (((word) & LIVQS_##reg##_##name##_MASK) >> LIVQS_##reg##_##name##_SHIFT)
#define PLACE(value, reg, name) \
    (((uint32_t)(value) << LIVQS_##reg##_##name##_SHIFT) & LIVQS_##reg##_##name##_MASK)
#define FIELD_MAX(reg, name) \
    (LIVQS_##reg##_##name##_MASK >> LIVQS_##reg##_##name##_SHIFT)

/* -----------------------------------------------------------------------------
 * Names and messages
 * ----------------------------------------------------------------------------- */

const char *livqs_status_name(int status)
{
    switch (status) {
    case LIVQS_OK:            return "OK";
    case LIVQS_OUT_OF_SPEC:   return "OUT_OF_SPEC";
    case LIVQS_UNDERFLOW:     return "UNDERFLOW";
    case LIVQS_OVERFLOW:      return "OVERFLOW";
    case LIVQS_NO_CLOCK:      return "NO_CLOCK";
    case LIVQS_LOCK_TIMEOUT:  return "LOCK_TIMEOUT";
    case LIVQS_NULL_ARGUMENT: return "NULL_ARGUMENT";
    case LIVQS_BAD_FREQUENCY: return "BAD_FREQUENCY";
    case LIVQS_BAD_FPC_TABLE: return "BAD_FPC_TABLE";
    case LIVQS_CODE_RANGE:    return "CODE_RANGE";
    default:                  return "UNKNOWN";
    }
}

const char *livqs_status_message(int status)
{
    switch (status) {
    case LIVQS_OK:
        return "locked at a requested frequency within 400 to 533 MHz";
    case LIVQS_OUT_OF_SPEC:
        return "locked, but the requested frequency lies outside 400 to 533 MHz";
    case LIVQS_UNDERFLOW:
        return "the TDC pass found tap 0 clear, so the reference is too fast for the line";
    case LIVQS_OVERFLOW:
        return "the TDC pass found tap 10 set, so the reference is too slow for the line";
    case LIVQS_NO_CLOCK:
        return "no clk_ctrl edge by the 19th rising pclk edge";
    case LIVQS_LOCK_TIMEOUT:
        return "LOCK, or the mode awaited, did not arrive within its bound";
    case LIVQS_NULL_ARGUMENT:
        return "a required pointer argument is NULL";
    case LIVQS_BAD_FREQUENCY:
        return "the requested frequency lies outside 1 to 2000 MHz";
    case LIVQS_BAD_FPC_TABLE:
        return "the FPC table is too long or a row lies outside its fields";
    case LIVQS_CODE_RANGE:
        return "the loaded code lay more than one coarse step from the TDC code, which was used";
    default:
        return "unknown status code";
    }
}

int livqs_out_of_spec(unsigned mhz)
{
    return mhz < LIVQS_LOW_MHZ || mhz > LIVQS_HIGH_MHZ;
}

/* -----------------------------------------------------------------------------
 * Argument checks
 * ----------------------------------------------------------------------------- */

/* The detail goes to the result when there is one, and the code alone is
 * returned otherwise. */
static int refuse(struct livqs_result *result, int status, const char *format, ...)
{
    va_list arguments;

    if (!result)
        return status;
    va_start(arguments, format);
    vsnprintf(result->message, sizeof result->message, format, arguments);
    va_end(arguments);
    result->status = status;
    return status;
}

static int check_platform(const struct livqs_platform *platform, struct livqs_result *result)
{
    if (!platform)
        return refuse(result, LIVQS_NULL_ARGUMENT, "platform is NULL");
    if (!platform->read)
        return refuse(result, LIVQS_NULL_ARGUMENT, "platform read hook is NULL");
    if (!platform->write)
        return refuse(result, LIVQS_NULL_ARGUMENT, "platform write hook is NULL");
    if (!platform->wait)
        return refuse(result, LIVQS_NULL_ARGUMENT, "platform wait hook is NULL");
    return LIVQS_OK;
}

static int check_frequency(unsigned mhz, struct livqs_result *result)
{
    if (mhz < LIVQS_MIN_MHZ || mhz > LIVQS_MAX_MHZ)
        return refuse(result, LIVQS_BAD_FREQUENCY, "requested frequency %u MHz is outside %u to %u MHz",
                      mhz, LIVQS_MIN_MHZ, LIVQS_MAX_MHZ);
    return LIVQS_OK;
}

/* FPC 0 is refused with the values beyond the field, because a carry of
 * no fine units per coarse step would move the line by a whole step. */
static int check_rows(const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    const unsigned fpc_max = FIELD_MAX(FPC, FPC_EVEN);
    const unsigned code_max = FIELD_MAX(LIVE, COARSE);
    size_t k;

    if (!rows && count)
        return refuse(result, LIVQS_NULL_ARGUMENT, "FPC rows are NULL with a count of %zu", count);
    if (count > LIVQS_MAX_FPC_ROWS)
        return refuse(result, LIVQS_BAD_FPC_TABLE, "FPC table of %zu rows is longer than %u",
                      count, LIVQS_MAX_FPC_ROWS);

    for (k = 0; k < count; k++) {
        const struct livqs_fpc_row *row = &rows[k];

        if (row->tdc_code > code_max)
            return refuse(result, LIVQS_BAD_FPC_TABLE, "FPC row %zu has TDC code %u, outside 0 to %u",
                          k, row->tdc_code, code_max);
        if (row->low_mhz < LIVQS_MIN_MHZ || row->low_mhz > row->high_mhz
            || row->high_mhz > LIVQS_MAX_MHZ)
            return refuse(result, LIVQS_BAD_FPC_TABLE, "FPC row %zu has a band of %u to %u MHz",
                          k, row->low_mhz, row->high_mhz);
        if (row->fpc_even < 1 || row->fpc_even > fpc_max)
            return refuse(result, LIVQS_BAD_FPC_TABLE, "FPC row %zu has FPC_EVEN %u, outside 1 to %u",
                          k, row->fpc_even, fpc_max);
        if (row->fpc_odd < 1 || row->fpc_odd > fpc_max)
            return refuse(result, LIVQS_BAD_FPC_TABLE, "FPC row %zu has FPC_ODD %u, outside 1 to %u",
                          k, row->fpc_odd, fpc_max);
    }
    return LIVQS_OK;
}

static int check_result(const struct livqs_platform *platform, struct livqs_result *result)
{
    if (!result)
        return LIVQS_NULL_ARGUMENT;
    return check_platform(platform, result);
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

static void decode(uint32_t word, struct livqs_codes *codes, int published)
{
    if (published) {
        codes->coarse = FIELD(word, PUB, COARSE_PUB);
        codes->fine = FIELD(word, PUB, FINE_PUB);
    } else {
        codes->coarse = FIELD(word, LIVE, COARSE);
        codes->fine = FIELD(word, LIVE, FINE);
    }
}

/* -----------------------------------------------------------------------------
 * Code readback
 * ----------------------------------------------------------------------------- */

/* Each register is read in one access, so its coarse and fine codes come
 * from one snapshot of the register block. */
static void read_codes(const struct livqs_platform *platform, struct livqs_codes *live,
                       struct livqs_codes *published)
{
    if (live)
        decode(platform->read(platform->context, LIVQS_LIVE_OFFSET), live, 0);
    if (published)
        decode(platform->read(platform->context, LIVQS_PUB_OFFSET), published, 1);
}

int livqs_read_codes(const struct livqs_platform *platform, struct livqs_codes *live,
                     struct livqs_codes *published)
{
    int status = check_platform(platform, NULL);

    if (status != LIVQS_OK)
        return status;
    if (!live && !published)
        return LIVQS_NULL_ARGUMENT;
    read_codes(platform, live, published);
    return LIVQS_OK;
}

/* Codes and FPC pair as they stand, read at the end of every sequence
 * whatever its status */
static void read_back(const struct livqs_platform *platform, struct livqs_result *result)
{
    uint32_t fpc = platform->read(platform->context, LIVQS_FPC_OFFSET);

    result->fpc_even = FIELD(fpc, FPC, FPC_EVEN);
    result->fpc_odd = FIELD(fpc, FPC, FPC_ODD);
    read_codes(platform, &result->live, &result->published);
}

/* -----------------------------------------------------------------------------
 * FPC rule
 * ----------------------------------------------------------------------------- */

static int fpc_pair(const struct livqs_fpc_row *rows, size_t count, unsigned tdc_code,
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

int livqs_fpc_pair(const struct livqs_fpc_row *rows, size_t count, unsigned tdc_code,
                   unsigned mhz, unsigned *fpc_even, unsigned *fpc_odd, int *from_table)
{
    int status;
    int found;

    if (!fpc_even || !fpc_odd)
        return LIVQS_NULL_ARGUMENT;
    status = check_rows(rows, count, NULL);
    if (status == LIVQS_OK)
        status = check_frequency(mhz, NULL);
    if (status != LIVQS_OK)
        return status;

    found = fpc_pair(rows, count, tdc_code, mhz, fpc_even, fpc_odd);
    if (from_table)
        *from_table = found;
    return LIVQS_OK;
}

static void write_fpc(const struct livqs_platform *platform, struct livqs_result *result,
                      const struct livqs_fpc_row *rows, size_t count, unsigned mhz)
{
    unsigned even;
    unsigned odd;

    fpc_pair(rows, count, result->tdc_code, mhz, &even, &odd);
    platform->write(platform->context, LIVQS_FPC_OFFSET,
                    PLACE(even, FPC, FPC_EVEN) | PLACE(odd, FPC, FPC_ODD));
}

/* -----------------------------------------------------------------------------
 * Steps
 * ----------------------------------------------------------------------------- */

static int reset_enable(const struct livqs_platform *platform, struct livqs_result *result)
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

/* The TDC code is taken from LIVE once the pass has ended, in Fault too,
 * so a failed load still reports the code it left. */
static int coarse_load(const struct livqs_platform *platform, struct livqs_result *result)
{
    unsigned done = MODES(LIVQS_STATUS_MODE_SEARCH, LIVQS_STATUS_MODE_LOCKED,
                          LIVQS_STATUS_MODE_FAULT);
    int status = wait_mode(platform, result, done, LIVQS_MODE_CYCLES + LIVQS_TDC_PASS_CYCLES);
    struct livqs_codes live;

    if (status != LIVQS_OK)
        return status;
    decode(platform->read(platform->context, LIVQS_LIVE_OFFSET), &live, 0);
    result->tdc_code = live.coarse;
    return failure(result->status_word);
}

static int wait_lock(const struct livqs_platform *platform, uint32_t bound,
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

static int standby_enter(const struct livqs_platform *platform, struct livqs_result *result)
{
    platform->write(platform->context, LIVQS_CTRL_OFFSET,
                    PLACE(1, CTRL, ENABLE) | PLACE(1, CTRL, STANDBY));
    return wait_mode(platform, result, 1u << LIVQS_STATUS_MODE_STANDBY, LIVQS_MODE_CYCLES);
}

static int standby_exit(const struct livqs_platform *platform, struct livqs_result *result)
{
    platform->write(platform->context, LIVQS_CTRL_OFFSET, PLACE(1, CTRL, ENABLE));
    return wait_lock(platform, LIVQS_RELOCK_CYCLES, result);
}

/* Coarse load, FPC from the rule and lock, once the logic has left Preset */
static int calibrate(const struct livqs_platform *platform, unsigned mhz,
                     const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    uint32_t start = result->cycles;
    int status = coarse_load(platform, result);

    if (status != LIVQS_OK)
        return status;
    write_fpc(platform, result, rows, count, mhz);
    return wait_lock(platform, LIVQS_LOCK_CYCLES - (result->cycles - start), result);
}

/* CODE_RANGE stays set until the next TDC pass, so the last STATUS word of
 * a sequence still holds it after the lock polling. */
static int code_range(const struct livqs_result *result, int status)
{
    if (status == LIVQS_OK && FIELD(result->status_word, STATUS, CODE_RANGE))
        return LIVQS_CODE_RANGE;
    return status;
}

static int outcome(const struct livqs_result *result, int status)
{
    status = code_range(result, status);
    return status == LIVQS_OK && result->out_of_spec ? LIVQS_OUT_OF_SPEC : status;
}

/* Readback, status and message of a sequence that ran */
static int finish(const struct livqs_platform *platform, struct livqs_result *result, int status)
{
    read_back(platform, result);
    result->status = status;
    snprintf(result->message, sizeof result->message, "%s", livqs_status_message(status));
    return status;
}

/* -----------------------------------------------------------------------------
 * Sequences
 * ----------------------------------------------------------------------------- */

/* The single steps add to a result that the caller keeps, so they leave
 * its cycles, TDC code and out-of-spec flag as they were, and never
 * return OUT_OF_SPEC. The coarse load and the lock polling report
 * CODE_RANGE after a code load that the caller made. */

int livqs_reset_enable(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status = check_result(platform, result);

    if (status != LIVQS_OK)
        return status;
    return finish(platform, result, reset_enable(platform, result));
}

int livqs_coarse_load(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status = check_result(platform, result);

    if (status != LIVQS_OK)
        return status;
    return finish(platform, result, code_range(result, coarse_load(platform, result)));
}

int livqs_wait_lock(const struct livqs_platform *platform, uint32_t bound,
                    struct livqs_result *result)
{
    int status = check_result(platform, result);

    if (status != LIVQS_OK)
        return status;
    return finish(platform, result, code_range(result, wait_lock(platform, bound, result)));
}

int livqs_standby_enter(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status = check_result(platform, result);

    if (status != LIVQS_OK)
        return status;
    return finish(platform, result, standby_enter(platform, result));
}

int livqs_standby_exit(const struct livqs_platform *platform, struct livqs_result *result)
{
    int status = check_result(platform, result);

    if (status != LIVQS_OK)
        return status;
    return finish(platform, result, standby_exit(platform, result));
}

/* The result is cleared and its flag set before the checks, so a refused
 * call still reports whether the request was within the specification. */
static int begin(const struct livqs_platform *platform, unsigned mhz,
                 const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    int status;

    if (!result)
        return LIVQS_NULL_ARGUMENT;
    memset(result, 0, sizeof *result);
    result->out_of_spec = livqs_out_of_spec(mhz);

    status = check_platform(platform, result);
    if (status == LIVQS_OK)
        status = check_frequency(mhz, result);
    if (status == LIVQS_OK)
        status = check_rows(rows, count, result);
    return status;
}

int livqs_bringup(const struct livqs_platform *platform, unsigned requested_mhz,
                  const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result)
{
    int status = begin(platform, requested_mhz, rows, count, result);

    if (status != LIVQS_OK)
        return status;

    status = reset_enable(platform, result);
    if (status == LIVQS_OK)
        status = calibrate(platform, requested_mhz, rows, count, result);
    return finish(platform, result, outcome(result, status));
}

int livqs_change_frequency(const struct livqs_platform *platform, unsigned new_mhz,
                           livqs_retune_fn retune, const struct livqs_fpc_row *rows,
                           size_t count, struct livqs_result *result)
{
    uint32_t waited = 0;
    int status = begin(platform, new_mhz, rows, count, result);

    if (status != LIVQS_OK)
        return status;

    status = standby_enter(platform, result);
    if (status != LIVQS_OK)
        return finish(platform, result, status);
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
            return finish(platform, result, LIVQS_NO_CLOCK);
        if (!FIELD(word, STATUS, BUSY))
            break;
        if (waited >= LIVQS_MODE_CYCLES)
            return finish(platform, result, LIVQS_LOCK_TIMEOUT);
        pause(platform, result, LIVQS_POLL_CYCLES);
        waited += LIVQS_POLL_CYCLES;
    }
    pause(platform, result, 4 * LIVQS_POLL_CYCLES);
    status = calibrate(platform, new_mhz, rows, count, result);
    return finish(platform, result, outcome(result, status));
}
