/*
 * Asrota bring-up (asrota_bringup.h for the API, docs/firmware.md for what it does and how it
 * was run).  C99; the register names come from asrota_regs.h, generated from the project's
 * register table.  Register behaviour cited here is the register map's (docs/register_map.md):
 * "Start-up sequence", "Band search", "Retry of a dead start", "Lock detection", "fc to the
 * phase divider" and "Standby".
 */
#include "asrota_bringup.h"

#include <stddef.h>

/* Edges from a write of CTRL.enable or CTRL.restart until the start has left its load (the
 * register map's start-up table: load at +1, divider released at +2); a bound, with room. */
#define START_BOUND 8u
/* Lock windows over which STATUS.locked must hold, read high with ovf low on every read from
 * its first high read, before lock is claimed.  The flag is the logic's claim (two good claim
 * windows) with the gear at its end, the filter at the tracking gains (register map, "Lock
 * detection"); the claim is the firmware's own check that it stands, over two lock windows
 * (docs/firmware.md, "The lock claim"). */
#define CLAIM_WINDOWS 2u
/* CTRL for a restart with the loop enabled (a band search: preset and open loop low) */
#define CTRL_RESTART ((uint16_t)(ASROTA_CTRL_ENABLE_MASK | ASROTA_CTRL_RESTART_MASK))
/* One RATIO handshake: fc changes, fc_req toggles an edge later and both hold FC_HOLD edges. */
#define RATIO_SPAN ((uint32_t)ASROTA_FC_HOLD + 1u)
/* STATUS reads a wait for STATUS.fc_busy = 0 makes at most: a handshake under way with its hold
 * (RATIO_SPAN edges), then the value kept in RATIO sent with its own (RATIO_SPAN), and a divider
 * reset with its release hold (RATIO_SPAN: a band correction, the one restart of a running
 * loop), with room.  A longer wait (the loop idle, a start or a band search under way, when
 * the divider is held in reset or restarted every few edges) ends in ASROTA_ERR_RATIO. */
#define RATIO_WAIT (4u * RATIO_SPAN)
/* STATUS reads a standby request waits for STANDBY: 4 from the running state (the request
 * seen an edge after its write, HOLD for 2 edges, then STANDBY), with room for a band
 * correction's divider restart, after which the request is taken. */
#define STANDBY_WAIT 16u
/* Edges from the CTRL write that clears standby to the running loop: seen at +1, RELEASE,
 * START for 2, ALIGN, RUN (the sequencer's header: RUN after +4), with room. */
#define WAKE_PATH 8u

/* The ratio table of the register map: {ratio in eighths of a DCO period, fc}. */
typedef struct {
    uint16_t eighths;
    uint16_t fc;
} ratio_row;

static const ratio_row ratio_table[ASROTA_RATIO_COUNT] = ASROTA_RATIO_TABLE;

#define TRY(expr)                                                                          \
    do {                                                                                   \
        asrota_status try_rc_ = (expr);                                                    \
        if (try_rc_ != ASROTA_OK) {                                                        \
            return try_rc_;                                                                \
        }                                                                                  \
    } while (0)

static uint16_t field(uint16_t v, uint16_t mask, unsigned lsb)
{
    return (uint16_t)((v & mask) >> lsb);
}

/* ---- accesses ---------------------------------------------------------------------------- */
static asrota_status rd(asrota_dev *d, uint16_t addr, uint16_t *v)
{
    uint16_t x = 0;
    if (d->io.read(d->io.ctx, addr, &x) != 0) {
        return ASROTA_ERR_IO;
    }
    d->accesses++;
    *v = x;
    return ASROTA_OK;
}

static asrota_status wr(asrota_dev *d, uint16_t addr, uint16_t v)
{
    if (d->io.write(d->io.ctx, addr, v) != 0) {
        return ASROTA_ERR_IO;
    }
    d->accesses++;
    return ASROTA_OK;
}

static asrota_status rd_status(asrota_dev *d)
{
    return rd(d, ASROTA_STATUS_ADDR, &d->status);
}

static uint16_t st_state(const asrota_dev *d)
{
    return field(d->status, ASROTA_STATUS_STATE_MASK, ASROTA_STATUS_STATE_LSB);
}

static int st_bit(const asrota_dev *d, uint16_t mask)
{
    return (d->status & mask) != 0u;
}

/* ---- set-up -------------------------------------------------------------------------------- */
void asrota_config_default(asrota_config *cfg)
{
    if (cfg == NULL) {
        return;
    }
    cfg->lock_wait = 3000u;
    cfg->restarts = 2u;
    cfg->logic_retries = (uint16_t)field(ASROTA_SEARCH_RESET, ASROTA_SEARCH_R_MASK,
                                         ASROTA_SEARCH_R_LSB);
}

asrota_status asrota_init(asrota_dev *dev, const asrota_io *io)
{
    if (dev == NULL || io == NULL || io->read == NULL || io->write == NULL) {
        return ASROTA_ERR_ARG;
    }
    dev->io = *io;
    dev->accesses = 0u;
    dev->status = ASROTA_STATUS_RESET;
    dev->lock_window = 256u;
    dev->claim_window = 0u;
    return ASROTA_OK;
}

asrota_status asrota_stop(asrota_dev *dev)
{
    uint32_t i;
    if (dev == NULL) {
        return ASROTA_ERR_ARG;
    }
    TRY(wr(dev, ASROTA_CTRL_ADDR, 0u));
    /* the sequencer sees enable low one edge later: en_dco and div_rstb fall, state idle */
    for (i = 0u; i < START_BOUND; i++) {
        TRY(rd_status(dev));
        if (st_state(dev) == ASROTA_STATE_IDLE) {
            return ASROTA_OK;
        }
    }
    return ASROTA_ERR_NO_LOCK;
}

static void clear_report(asrota_lock_report *rep)
{
    rep->locked = 0u;
    rep->lock_at = 0u;
    rep->lock_accesses = 0u;
    rep->claim_reads = 0u;
    rep->restarts = 0u;
    rep->retries = 0u;
    rep->searched = 0u;
    rep->ovf = 0u;
    rep->band = 0u;
    rep->word = 0u;
    rep->status = 0u;
}

/* ---- the start ------------------------------------------------------------------------------ */
/* After a write of enable or restart: the start's load seen, then left (bounded). */
static asrota_status wait_start(asrota_dev *d)
{
    uint32_t i;
    int loaded = 0;
    for (i = 0u; i < START_BOUND; i++) {
        TRY(rd_status(d));
        if (st_state(d) == ASROTA_STATE_LOAD) {
            loaded = 1;
        } else if (loaded) {
            return ASROTA_OK;
        }
    }
    return ASROTA_ERR_NO_LOCK;
}

/* Poll STATUS at most `bound` times: ASROTA_OK once `locked` read high on CLAIM_WINDOWS lock
 * windows of reads in a row (counted from its first high read, again from the next one after
 * a low read), ASROTA_ERR_CAL at ovf, ASROTA_ERR_NO_LOCK at the bound. */
static asrota_status wait_lock(asrota_dev *d, uint32_t bound, asrota_lock_report *rep,
                               uint32_t *retries)
{
    uint32_t i, held = 0u;
    *retries = 0u;
    for (i = 0u; i < bound; i++) {
        uint16_t r;
        TRY(rd_status(d));
        r = field(d->status, ASROTA_STATUS_RETRIES_MASK, ASROTA_STATUS_RETRIES_LSB);
        if (r > *retries) {
            *retries = r;
        }
        if (st_state(d) == ASROTA_STATE_SEARCH) {
            rep->searched = 1u;
        }
        if (st_bit(d, ASROTA_STATUS_OVF_MASK)) {
            return ASROTA_ERR_CAL;
        }
        if (st_bit(d, ASROTA_STATUS_LOCKED_MASK)) {
            held++;
            if (held >= CLAIM_WINDOWS * (uint32_t)d->lock_window) {
                rep->claim_reads = held;
                return ASROTA_OK;
            }
        } else {
            held = 0u;
        }
    }
    return ASROTA_ERR_NO_LOCK;
}

/* A lock just claimed by wait_lock: the report filled, TUNE and FINEWORD read. */
static asrota_status claimed(asrota_dev *d, asrota_lock_report *rep, uint32_t t0)
{
    uint16_t band, word;
    rep->locked = 1u;
    rep->lock_at = d->accesses;
    rep->lock_accesses = d->accesses - t0;
    rep->ovf = 0u;
    rep->status = d->status;
    TRY(rd(d, ASROTA_TUNE_ADDR, &band));
    TRY(rd(d, ASROTA_FINEWORD_ADDR, &word));
    rep->band = field(band, ASROTA_TUNE_BAND_MASK, ASROTA_TUNE_BAND_LSB);
    rep->word = field(word, ASROTA_FINEWORD_WORD_MASK, ASROTA_FINEWORD_WORD_LSB);
    return ASROTA_OK;
}

/* LOCKWIN.W and LOCKCLAIM.W into the device (W = 0 means 256). */
static asrota_status read_windows(asrota_dev *d)
{
    uint16_t v;
    TRY(rd(d, ASROTA_LOCKWIN_ADDR, &v));
    v = field(v, ASROTA_LOCKWIN_W_MASK, ASROTA_LOCKWIN_W_LSB);
    d->lock_window = (uint16_t)(v == 0u ? 256u : v);
    TRY(rd(d, ASROTA_LOCKCLAIM_ADDR, &v));
    v = field(v, ASROTA_LOCKCLAIM_W_MASK, ASROTA_LOCKCLAIM_W_LSB);
    d->claim_window = (uint16_t)(v == 0u ? 256u : v);
    return ASROTA_OK;
}

/* The start just written (enable or restart at access t0), and the restarts after it. */
static asrota_status starts(asrota_dev *d, const asrota_config *cfg, asrota_lock_report *rep,
                            uint32_t t0)
{
    asrota_status rc = ASROTA_ERR_NO_LOCK;
    uint32_t attempt;
    for (attempt = 0u;; attempt++) {
        uint32_t retries = 0u;
        rep->searched = 0u;
        rc = wait_start(d);
        if (rc == ASROTA_OK) {
            rc = wait_lock(d, cfg->lock_wait, rep, &retries);
        }
        rep->retries += retries;
        if (rc == ASROTA_ERR_IO) {
            return rc;
        }
        if (rc == ASROTA_OK) {
            return claimed(d, rep, t0);
        }
        if (attempt >= cfg->restarts) {
            break;
        }
        TRY(wr(d, ASROTA_CTRL_ADDR, CTRL_RESTART));
        rep->restarts++;
    }
    rep->locked = 0u;
    rep->ovf = (uint32_t)st_bit(d, ASROTA_STATUS_OVF_MASK);
    rep->status = d->status;
    if (asrota_stop(d) == ASROTA_ERR_IO) {
        return ASROTA_ERR_IO;
    }
    return rc;
}

static int config_ok(const asrota_config *cfg)
{
    uint16_t rmax = (uint16_t)(ASROTA_SEARCH_R_MASK >> ASROTA_SEARCH_R_LSB);
    return cfg->lock_wait > 0u && cfg->logic_retries <= rmax;
}

/* The start of a lock call: the arguments checked, the report cleared, the configuration
 * given or the default one (in *def); NULL on a bad argument or configuration. */
static const asrota_config *begin(asrota_dev *dev, const asrota_config *cfg,
                                  asrota_lock_report *rep, asrota_config *def)
{
    if (dev == NULL || rep == NULL) {
        return NULL;
    }
    clear_report(rep);
    if (cfg == NULL) {
        asrota_config_default(def);
        cfg = def;
    }
    return config_ok(cfg) ? cfg : NULL;
}

asrota_status asrota_power_up(asrota_dev *dev, const asrota_config *cfg,
                              asrota_lock_report *rep)
{
    asrota_config def;
    uint16_t v;
    uint32_t t0;
    cfg = begin(dev, cfg, rep, &def);
    if (cfg == NULL) {
        return ASROTA_ERR_ARG;
    }
    TRY(wr(dev, ASROTA_CTRL_ADDR, 0u));
    TRY(read_windows(dev));
    TRY(rd(dev, ASROTA_SEARCH_ADDR, &v));
    v = (uint16_t)((v & ~ASROTA_SEARCH_R_MASK)
                   | (((uint32_t)cfg->logic_retries << ASROTA_SEARCH_R_LSB)
                      & ASROTA_SEARCH_R_MASK));
    TRY(wr(dev, ASROTA_SEARCH_ADDR, v));
    TRY(wr(dev, ASROTA_STATUS_ADDR, ASROTA_STATUS_LOL_MASK));   /* lol: write 1 to clear */
    TRY(wr(dev, ASROTA_CTRL_ADDR, ASROTA_CTRL_ENABLE_MASK));    /* band search from enable */
    t0 = dev->accesses;
    return starts(dev, cfg, rep, t0);
}

asrota_status asrota_relock(asrota_dev *dev, const asrota_config *cfg, asrota_lock_report *rep)
{
    asrota_config def;
    cfg = begin(dev, cfg, rep, &def);
    if (cfg == NULL) {
        return ASROTA_ERR_ARG;
    }
    TRY(wr(dev, ASROTA_CTRL_ADDR, CTRL_RESTART));
    return starts(dev, cfg, rep, dev->accesses);
}

/* ---- standby -------------------------------------------------------------------------- */
asrota_status asrota_standby(asrota_dev *dev)
{
    uint16_t ctrl;
    uint32_t i;
    if (dev == NULL) {
        return ASROTA_ERR_ARG;
    }
    TRY(rd(dev, ASROTA_CTRL_ADDR, &ctrl));
    ctrl = (uint16_t)((ctrl | ASROTA_CTRL_STANDBY_MASK) & ~ASROTA_CTRL_RESTART_MASK);
    TRY(wr(dev, ASROTA_CTRL_ADDR, ctrl));
    for (i = 0u; i < STANDBY_WAIT; i++) {
        TRY(rd_status(dev));
        if (st_state(dev) == ASROTA_STATE_STANDBY) {
            return ASROTA_OK;
        }
    }
    /* not taken: withdrawn, so that the sequencer does not take it at a later RUN */
    TRY(wr(dev, ASROTA_CTRL_ADDR, (uint16_t)(ctrl & ~ASROTA_CTRL_STANDBY_MASK)));
    return ASROTA_ERR_STANDBY;
}

asrota_status asrota_wake(asrota_dev *dev, const asrota_config *cfg, asrota_lock_report *rep,
                          uint32_t *fell_back)
{
    asrota_config def;
    asrota_status rc;
    uint16_t ctrl;
    uint32_t t0, bound, retries = 0u;
    if (fell_back == NULL) {
        return ASROTA_ERR_ARG;
    }
    cfg = begin(dev, cfg, rep, &def);
    if (cfg == NULL) {
        return ASROTA_ERR_ARG;
    }
    *fell_back = 0u;
    TRY(rd_status(dev));
    if (!st_bit(dev, ASROTA_STATUS_STANDBY_MASK)) {
        return ASROTA_ERR_STANDBY;              /* not in standby: nothing written */
    }
    TRY(read_windows(dev));
    TRY(rd(dev, ASROTA_CTRL_ADDR, &ctrl));
    ctrl = (uint16_t)(ctrl & ~(ASROTA_CTRL_STANDBY_MASK | ASROTA_CTRL_RESTART_MASK));
    TRY(wr(dev, ASROTA_CTRL_ADDR, ctrl));
    t0 = dev->accesses;
    /* the wake's path, the claim windows of the stored point, a fallback's search and lock */
    bound = WAKE_PATH + (uint32_t)ASROTA_WAKE_CLAIMS * dev->claim_window + cfg->lock_wait;
    rc = wait_lock(dev, bound, rep, &retries);
    rep->retries = retries;
    *fell_back = (uint32_t)st_bit(dev, ASROTA_STATUS_FALLBACK_MASK);
    if (rc == ASROTA_OK) {
        return claimed(dev, rep, t0);
    }
    if (rc == ASROTA_ERR_IO) {
        return rc;
    }
    rep->locked = 0u;
    rep->ovf = (uint32_t)st_bit(dev, ASROTA_STATUS_OVF_MASK);
    rep->status = dev->status;
    if (asrota_stop(dev) == ASROTA_ERR_IO) {
        return ASROTA_ERR_IO;
    }
    return rc;
}

/* ---- ratios ----------------------------------------------------------------------------- */
int asrota_ratio_eighths(uint16_t fc, uint32_t *eighths)
{
    uint32_t i;
    for (i = 0u; i < ASROTA_RATIO_COUNT; i++) {
        if (ratio_table[i].fc == fc) {
            if (eighths != NULL) {
                *eighths = ratio_table[i].eighths;
            }
            return 1;
        }
    }
    return 0;
}

asrota_status asrota_ratio_entry(uint32_t i, uint32_t *eighths, uint16_t *fc)
{
    if (i >= ASROTA_RATIO_COUNT || eighths == NULL || fc == NULL) {
        return ASROTA_ERR_ARG;
    }
    *eighths = ratio_table[i].eighths;
    *fc = ratio_table[i].fc;
    return ASROTA_OK;
}

asrota_status asrota_ratio_write(asrota_dev *dev, uint16_t fc)
{
    uint16_t back;
    if (dev == NULL || !asrota_ratio_eighths(fc, NULL)) {
        return ASROTA_ERR_ARG;
    }
    TRY(wr(dev, ASROTA_RATIO_ADDR, fc));
    TRY(rd(dev, ASROTA_RATIO_ADDR, &back));
    if (field(back, ASROTA_RATIO_FC_MASK, ASROTA_RATIO_FC_LSB) != fc) {
        return ASROTA_ERR_RATIO;
    }
    return ASROTA_OK;
}

/* STATUS polled until fc_busy reads 0 (no handshake or hold pending, the divider not held:
 * the last RATIO value is out, and a write at the next access reaches fc at its own edge),
 * at most RATIO_WAIT reads; ASROTA_ERR_RATIO when it stays 1. */
asrota_status asrota_ratio_settle(asrota_dev *dev)
{
    uint32_t i;
    if (dev == NULL) {
        return ASROTA_ERR_ARG;
    }
    for (i = 0u; i < RATIO_WAIT; i++) {
        TRY(rd_status(dev));
        if (!st_bit(dev, ASROTA_STATUS_FC_BUSY_MASK)) {
            return ASROTA_OK;
        }
    }
    return ASROTA_ERR_RATIO;
}

asrota_status asrota_set_ratio(asrota_dev *dev, uint16_t fc)
{
    if (dev == NULL || !asrota_ratio_eighths(fc, NULL)) {
        return ASROTA_ERR_ARG;
    }
    TRY(asrota_ratio_settle(dev));
    TRY(asrota_ratio_write(dev, fc));
    return asrota_ratio_settle(dev);
}

asrota_status asrota_walk_ratios(asrota_dev *dev, asrota_walk_report *rep)
{
    uint32_t i;
    if (dev == NULL || rep == NULL) {
        return ASROTA_ERR_ARG;
    }
    rep->done = 0u;
    for (i = 0u; i < ASROTA_RATIO_COUNT; i++) {
        rep->eighths[i] = 0u;
        rep->fc[i] = 0u;
        rep->set_at[i] = 0u;
    }
    for (i = 0u; i < ASROTA_RATIO_COUNT; i++) {
        TRY(asrota_set_ratio(dev, ratio_table[i].fc));
        rep->eighths[i] = ratio_table[i].eighths;
        rep->fc[i] = ratio_table[i].fc;
        rep->set_at[i] = dev->accesses;
        rep->done = i + 1u;
        TRY(rd_status(dev));
        if (!st_bit(dev, ASROTA_STATUS_LOCKED_MASK) || st_bit(dev, ASROTA_STATUS_LOL_MASK)
            || st_bit(dev, ASROTA_STATUS_OVF_MASK)) {
            return ASROTA_ERR_LOST_LOCK;        /* a ratio change must not touch the loop */
        }
    }
    return asrota_set_ratio(dev, ASROTA_FC_RESET);
}

/* ---- loss of lock ---------------------------------------------------------------------- */
static asrota_status clear_lol(asrota_dev *d, asrota_lol_report *rep)
{
    TRY(wr(d, ASROTA_STATUS_ADDR, ASROTA_STATUS_LOL_MASK));
    rep->clears++;
    rep->cleared_at = d->accesses;
    return ASROTA_OK;
}

asrota_status asrota_watch_lock(asrota_dev *dev, const asrota_config *cfg, uint32_t watch,
                                asrota_lol_report *rep)
{
    asrota_config def;
    asrota_status rc;
    uint32_t i;
    uint16_t band;
    if (dev == NULL || rep == NULL) {
        return ASROTA_ERR_ARG;
    }
    rep->lol_seen = 0u;
    rep->lol_at = 0u;
    rep->cleared_at = 0u;
    rep->clears = 0u;
    rep->relocked = 0u;
    rep->band_before = 0u;
    clear_report(&rep->relock);
    if (cfg == NULL) {
        asrota_config_default(&def);
        cfg = &def;
    }
    if (!config_ok(cfg)) {
        return ASROTA_ERR_ARG;
    }
    for (i = 0u; i < watch; i++) {
        TRY(rd_status(dev));
        if (st_bit(dev, ASROTA_STATUS_LOL_MASK) || !st_bit(dev, ASROTA_STATUS_LOCKED_MASK)) {
            rep->lol_seen = 1u;
            rep->lol_at = dev->accesses;
            break;
        }
    }
    if (!rep->lol_seen) {
        return ASROTA_OK;
    }
    TRY(rd(dev, ASROTA_TUNE_ADDR, &band));
    rep->band_before = field(band, ASROTA_TUNE_BAND_MASK, ASROTA_TUNE_BAND_LSB);
    TRY(clear_lol(dev, rep));
    /* the loop's reach is the fine range of its band: a new band search */
    rc = asrota_relock(dev, cfg, &rep->relock);
    if (rc == ASROTA_ERR_IO) {
        return rc;
    }
    if (rc != ASROTA_OK) {
        return ASROTA_ERR_LOL_RECOVERY;
    }
    TRY(rd_status(dev));
    if (st_bit(dev, ASROTA_STATUS_LOL_MASK)) {
        TRY(clear_lol(dev, rep));       /* raised while it reacquired (a beat before lock) */
    }
    for (i = 0u; i < dev->lock_window; i++) {
        TRY(rd_status(dev));
        if (st_bit(dev, ASROTA_STATUS_LOL_MASK) || !st_bit(dev, ASROTA_STATUS_LOCKED_MASK)) {
            return asrota_stop(dev) == ASROTA_ERR_IO ? ASROTA_ERR_IO : ASROTA_ERR_LOL_RECOVERY;
        }
    }
    rep->relocked = 1u;
    return ASROTA_OK;
}

const char *asrota_status_name(asrota_status s)
{
    switch (s) {
    case ASROTA_OK:
        return "ok";
    case ASROTA_ERR_IO:
        return "access failed";
    case ASROTA_ERR_ARG:
        return "bad argument";
    case ASROTA_ERR_NO_LOCK:
        return "no lock";
    case ASROTA_ERR_CAL:
        return "calibration failed";
    case ASROTA_ERR_RATIO:
        return "ratio not taken";
    case ASROTA_ERR_LOST_LOCK:
        return "lock lost";
    case ASROTA_ERR_LOL_RECOVERY:
        return "loss of lock not recovered";
    case ASROTA_ERR_STANDBY:
        return "standby not reached";
    }
    return "unknown";
}
