/* -----------------------------------------------------------------------------
 * livqs.h : Livqs bring-up API
 * ----------------------------------------------------------------------------- */
#ifndef LIVQS_H
#define LIVQS_H

#include <stddef.h>
#include <stdint.h>

#include "livqs_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* Status codes
 *
 * A sequence returns the first of NO_CLOCK, UNDERFLOW, OVERFLOW and
 * LOCK_TIMEOUT that applies. With none of them, CODE_RANGE is returned when
 * the TDC pass set it after a software code load, and then OUT_OF_SPEC when
 * the requested frequency lies outside 400 to 533 MHz.
 * livqs_result.out_of_spec is set for such a request whatever is returned.
 * NULL_ARGUMENT, BAD_FREQUENCY and BAD_FPC_TABLE refuse a call before any
 * register access. */
enum livqs_status {
    LIVQS_OK            = 0,
    LIVQS_OUT_OF_SPEC   = 1,
    LIVQS_UNDERFLOW     = 2,
    LIVQS_OVERFLOW      = 3,
    LIVQS_NO_CLOCK      = 4,
    LIVQS_LOCK_TIMEOUT  = 5,
    LIVQS_NULL_ARGUMENT = 6,
    LIVQS_BAD_FREQUENCY = 7,
    LIVQS_BAD_FPC_TABLE = 8,
    LIVQS_CODE_RANGE    = 9
};

#define LIVQS_LOW_MHZ            400u
#define LIVQS_HIGH_MHZ           533u

/* Accepted requests. The ceiling lies well above the frequency at which
 * the TDC of every corner reads UNDERFLOW, so it refuses only garbled
 * values (a negative count wrapped to unsigned, for one). */
#define LIVQS_MIN_MHZ            1u
#define LIVQS_MAX_MHZ            2000u
#define LIVQS_MAX_FPC_ROWS       1024u

#define LIVQS_MESSAGE_BYTES      96u

/* Bounds in reference cycles */
#define LIVQS_POLL_CYCLES        8u
#define LIVQS_MODE_CYCLES        96u
#define LIVQS_TDC_PASS_CYCLES    64u
#define LIVQS_LOCK_CYCLES        (512u + LIVQS_TDC_PASS_CYCLES)
#define LIVQS_RELOCK_CYCLES      512u

/* Platform hooks. wait() lets the given number of reference cycles pass at
 * the frequency the platform was asked for, on the platform's own timer, so
 * it returns even when the reference has stopped. */
struct livqs_platform {
    uint32_t (*read)(void *context, uint32_t offset);
    void (*write)(void *context, uint32_t offset, uint32_t value);
    void (*wait)(void *context, uint32_t reference_cycles);
    void *context;
};

/* The platform runs pclk at 50 to 100 MHz, where the watchdog cannot alias
 * the control clock, and releases rst_n only with both supplies up. */

/* Frequency change of the reference, made by the platform in standby */
typedef void (*livqs_retune_fn)(void *context, unsigned mhz);

/* One row of the FPC rule: a TDC code over a band of frequencies */
struct livqs_fpc_row {
    unsigned tdc_code;
    unsigned low_mhz;
    unsigned high_mhz;
    unsigned fpc_even;
    unsigned fpc_odd;
};

struct livqs_codes {
    unsigned coarse;
    unsigned fine;
};

struct livqs_result {
    int status;
    int out_of_spec;
    uint32_t status_word;
    unsigned mode;
    unsigned tdc_code;
    unsigned fpc_even;
    unsigned fpc_odd;
    struct livqs_codes live;
    struct livqs_codes published;
    uint32_t cycles;
    char message[LIVQS_MESSAGE_BYTES];
};

const char *livqs_status_name(int status);
const char *livqs_status_message(int status);
int livqs_out_of_spec(unsigned mhz);

int livqs_reset_enable(const struct livqs_platform *platform, struct livqs_result *result);
int livqs_coarse_load(const struct livqs_platform *platform, struct livqs_result *result);
int livqs_wait_lock(const struct livqs_platform *platform, uint32_t bound,
                    struct livqs_result *result);
int livqs_standby_enter(const struct livqs_platform *platform, struct livqs_result *result);
int livqs_standby_exit(const struct livqs_platform *platform, struct livqs_result *result);
int livqs_read_codes(const struct livqs_platform *platform, struct livqs_codes *live,
                     struct livqs_codes *published);
int livqs_fpc_pair(const struct livqs_fpc_row *rows, size_t count, unsigned tdc_code,
                   unsigned mhz, unsigned *fpc_even, unsigned *fpc_odd, int *from_table);

int livqs_bringup(const struct livqs_platform *platform, unsigned requested_mhz,
                  const struct livqs_fpc_row *rows, size_t count, struct livqs_result *result);
int livqs_change_frequency(const struct livqs_platform *platform, unsigned new_mhz,
                           livqs_retune_fn retune, const struct livqs_fpc_row *rows,
                           size_t count, struct livqs_result *result);

#ifdef __cplusplus
}
#endif

#endif
