/*
 * Asrota bring-up: power-up, band search, lock, the fabric ratios, recovery from a loss of
 * lock, restart of a ring that does not start, the report of a failed calibration, and the
 * standby that keeps the codes and its wake at the stored lock point.
 *
 * C99.  The register map is docs/register_map.md (names from asrota_regs.h, generated from
 * the project's register table).  Every register access goes through the two functions of
 * asrota_io; on the product each access is a bus cycle, in the model (firmware/shim.py) each
 * access advances the loop by one reference cycle.  Every wait is a bounded count of
 * accesses: no function here loops without a bound.
 *
 * An access function returns 0 when the access was made and any other value when it failed;
 * the first failure ends the call with ASROTA_ERR_IO at once (no further access is made).
 */
#ifndef ASROTA_BRINGUP_H
#define ASROTA_BRINGUP_H

#include <stdint.h>

#include "asrota_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* Result codes. */
typedef enum {
    ASROTA_OK = 0,
    ASROTA_ERR_IO = 1,           /* an access function failed */
    ASROTA_ERR_ARG = 2,          /* a bad argument (NULL, an fc code not in the ratio table) */
    ASROTA_ERR_NO_LOCK = 3,      /* no lock within the bounded wait (and no ovf) */
    ASROTA_ERR_CAL = 4,          /* calibration failed: STATUS.ovf (the band search ran off the
                                    DCO's range, or the fine word saturated) after every start */
    ASROTA_ERR_RATIO = 5,        /* RATIO did not read back what was written */
    ASROTA_ERR_LOST_LOCK = 6,    /* lock was lost where it must hold (during the ratio walk) */
    ASROTA_ERR_LOL_RECOVERY = 7, /* a loss of lock was seen and the relock failed */
    ASROTA_ERR_STANDBY = 8       /* standby not reached within its bounded wait (the request
                                    withdrawn), or a wake asked for outside standby */
} asrota_status;

typedef int (*asrota_read_fn)(void *ctx, uint16_t addr, uint16_t *data);
typedef int (*asrota_write_fn)(void *ctx, uint16_t addr, uint16_t data);

typedef struct {
    asrota_read_fn read;         /* reg_rdata at addr into *data; 0 when done */
    asrota_write_fn write;       /* one register write; 0 when done */
    void *ctx;                   /* passed to both */
} asrota_io;

/* One device: its access functions and what the code keeps between calls. */
typedef struct {
    asrota_io io;
    uint32_t accesses;           /* accesses made through this device so far */
    uint16_t status;             /* the last STATUS read */
    uint16_t lock_window;        /* LOCKWIN.W in reference cycles (0 read as 256) */
    uint16_t claim_window;       /* LOCKCLAIM.W in reference cycles (0 read as 256): the
                                    wake's bound */
} asrota_dev;

/* Bounds and choices of a start. */
typedef struct {
    uint32_t lock_wait;          /* STATUS reads one start may take to claim lock */
    uint16_t restarts;           /* CTRL.restart writes after a start that ended in ovf or
                                    without lock */
    uint16_t logic_retries;      /* SEARCH.R: the logic's own retries of a dead start, 0..3 */
} asrota_config;

/* What a start found.  Counts in accesses. */
typedef struct {
    uint32_t locked;             /* 1: lock claimed: STATUS.locked read high, ovf low, on
                                    every read of two lock windows (2 LOCKWIN.W reads in a
                                    row, from the flag's first high read) */
    uint32_t lock_at;            /* access count at the claim (0 without one) */
    uint32_t lock_accesses;      /* accesses from the enable (or restart) write to the claim */
    uint32_t claim_reads;        /* STATUS reads with locked high the claim rests on */
    uint32_t restarts;           /* CTRL.restart writes made */
    uint32_t retries;            /* the logic's retries (STATUS.retries) summed over the starts */
    uint32_t searched;           /* 1: STATUS.state showed the band search in the last start */
    uint32_t ovf;                /* STATUS.ovf at the end */
    uint32_t band;               /* TUNE at the claim */
    uint32_t word;               /* FINEWORD at the claim (1/256 fine unit) */
    uint32_t status;             /* the last STATUS read */
} asrota_lock_report;

/* The walk over all ratios. */
typedef struct {
    uint32_t done;                           /* ratios set */
    uint32_t eighths[ASROTA_RATIO_COUNT];    /* ratio in eighths of a DCO period */
    uint32_t fc[ASROTA_RATIO_COUNT];         /* its fc code */
    uint32_t set_at[ASROTA_RATIO_COUNT];     /* access count when its handshake was over */
} asrota_walk_report;

/* A loss of lock and its recovery. */
typedef struct {
    uint32_t lol_seen;           /* 1: STATUS.lol (or locked low) was seen */
    uint32_t lol_at;             /* access count when it was seen */
    uint32_t cleared_at;         /* access count of the last STATUS.lol clear */
    uint32_t clears;             /* STATUS.lol clears written */
    uint32_t relocked;           /* 1: lock claimed again after the restart */
    uint32_t band_before;        /* TUNE when the loss was seen */
    asrota_lock_report relock;   /* the restart's report */
} asrota_lol_report;

/* Defaults: lock_wait 3000 (12 us at 250 MHz), 2 restarts, SEARCH.R 1 (its reset). */
void asrota_config_default(asrota_config *cfg);

/* Bind a device to its access functions; makes no access. */
asrota_status asrota_init(asrota_dev *dev, const asrota_io *io);

/* Power up with a band search: CTRL off, SEARCH.R set, CTRL.enable, then wait for lock.  A
 * start that ends in ovf (calibration failed, or a ring that did not start once the logic's
 * retries were spent) or without lock within cfg->lock_wait reads is restarted
 * (CTRL.restart) up to cfg->restarts times.  ASROTA_OK with rep->locked = 1, or
 * ASROTA_ERR_CAL / ASROTA_ERR_NO_LOCK with the DCO stopped (CTRL = 0) and rep->locked = 0.
 * cfg NULL: the defaults. */
asrota_status asrota_power_up(asrota_dev *dev, const asrota_config *cfg,
                              asrota_lock_report *rep);

/* Restart the start sequence (CTRL.restart, band search) and wait for lock, as
 * asrota_power_up does after its enable. */
asrota_status asrota_relock(asrota_dev *dev, const asrota_config *cfg, asrota_lock_report *rep);

/* 1 when fc is a code of the ratio table, else 0; its ratio in eighths into *eighths. */
int asrota_ratio_eighths(uint16_t fc, uint32_t *eighths);

/* Entry i (0 .. ASROTA_RATIO_COUNT - 1) of the ratio table; ASROTA_ERR_ARG past its end. */
asrota_status asrota_ratio_entry(uint32_t i, uint32_t *eighths, uint16_t *fc);

/* The raw write: RATIO written at once, whatever handshake or hold runs, and read back; a
 * write inside the fc hold (or while the divider is held in reset) is kept by the logic and
 * reaches fc when the hold ends.  asrota_set_ratio is the bring-up code's ratio write. */
asrota_status asrota_ratio_write(asrota_dev *dev, uint16_t fc);

/* Poll STATUS (at most 4 (FC_HOLD + 1) reads) until fc_busy reads 0: the last RATIO value is
 * out, its hold over, the divider not held in reset; ASROTA_ERR_RATIO when it stays 1 (the
 * loop idle or a start or band search under way). */
asrota_status asrota_ratio_settle(asrota_dev *dev);

/* Set one ratio by its fc code where the write can land: asrota_ratio_settle (no handshake,
 * hold or divider reset pending), RATIO written and read back, asrota_ratio_settle again
 * (its handshake and hold over: the divider has loaded it).  ASROTA_ERR_RATIO when a wait
 * runs out (nothing written when the first one does), ASROTA_ERR_ARG for an fc code not in
 * the table (no access made). */
asrota_status asrota_set_ratio(asrota_dev *dev, uint16_t fc);

/* All ASROTA_RATIO_COUNT ratios in the table's order (3 to 24), the lock checked after each
 * (ASROTA_ERR_LOST_LOCK when it fell), then back to the reset ratio (ASROTA_FC_RESET). */
asrota_status asrota_walk_ratios(asrota_dev *dev, asrota_walk_report *rep);

/* Watch STATUS for up to `watch` reads.  No loss of lock: ASROTA_OK, rep->lol_seen = 0.  A
 * loss (lol or locked low): clear lol, restart with a band search, wait for lock, clear a
 * lol raised while it reacquired, and check that lol stays low over a lock window:
 * ASROTA_OK with rep->relocked = 1, else ASROTA_ERR_LOL_RECOVERY (DCO stopped). */
asrota_status asrota_watch_lock(asrota_dev *dev, const asrota_config *cfg, uint32_t watch,
                                asrota_lol_report *rep);

/* Standby (the register map's "Standby"): CTRL read, then written with standby set and its
 * other bits kept (restart, a pulse, written 0); STATUS polled until state == STANDBY, at most
 * 16 reads (the entry from the running state takes 4: the edge that sees the request goes to
 * HOLD, 2 edges later the ring parks in STANDBY; the rest is room for a band correction's
 * restart, after which the request is taken).  ASROTA_OK in STANDBY: the ring parked, the
 * divider held, band, fine word, integrator and gear kept.  Else ASROTA_ERR_STANDBY with the
 * request withdrawn (CTRL written again with standby clear, so that it is not taken later):
 * the loop was not running (idle, a start, a band search, a retry).  A RATIO write pending at
 * the entry lands as at any divider reset; one made in standby goes out after the wake. */
asrota_status asrota_standby(asrota_dev *dev);

/* Wake from standby: STATUS read (ASROTA_ERR_STANDBY, with no write, when STATUS.standby is
 * 0), LOCKWIN.W and LOCKCLAIM.W read, CTRL written with standby clear and its other bits
 * kept; then STATUS polled for the lock claim as after a start (the flag read high over two
 * lock windows with ovf low), at most 8 + ASROTA_WAKE_CLAIMS LOCKCLAIM.W + cfg->lock_wait
 * reads: the wake's path to the running loop (8, with room), the claim windows the logic's
 * watch gives the stored point to claim, then a fallback's band search and its lock (or the
 * stored point's gear and lock windows) within a start's lock wait.  *fell_back:
 * STATUS.fallback at the end (1: the stored point did not lock and the logic fell back to a
 * band search, which locked when ASROTA_OK).  The report as a start's (rep->searched: the
 * band search seen in STATUS.state; rep->restarts 0: no CTRL.restart is written).  ASROTA_OK with the lock claimed; else ASROTA_ERR_CAL (ovf) or
 * ASROTA_ERR_NO_LOCK with the DCO stopped (CTRL = 0).  cfg NULL: the defaults; fell_back and
 * rep must not be NULL. */
asrota_status asrota_wake(asrota_dev *dev, const asrota_config *cfg, asrota_lock_report *rep,
                          uint32_t *fell_back);

/* Stop the DCO: CTRL = 0, then STATUS read until the sequencer is idle (bounded). */
asrota_status asrota_stop(asrota_dev *dev);

/* A short English name of a result code. */
const char *asrota_status_name(asrota_status s);

#ifdef __cplusplus
}
#endif

#endif /* ASROTA_BRINGUP_H */
