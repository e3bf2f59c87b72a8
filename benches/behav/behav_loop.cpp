// Behavioural loop of Asrota (never a signed-off bench): the real RTL (asrota_ctrl, built by
// Verilator) closed around an ideal DCO, an ideal divide-by-16 and an ideal bang-bang
// detector, in real-valued time (double, ps).  Noiseless.
//
//   DCO:      period = T0 + (units loaded - u0) * dT, units loaded = ones(fine) + dsm; a code
//             change at time t keeps the phase: the rest of the running cycle is stretched by
//             new/old period.  Runs while en_dco = 1.
//   divider:  released by div_rstb while the DCO is still parked (the sequencer raises
//             div_rstb one falling reference edge before en_dco), it counts DCO rising edges
//             from the DCO's very first edge after en_dco; fb rises at edges 8, 24, 40, ...
//             and falls at 16, 32, ... (a ripple divider reset to 0).  The DCO's start delay
//             is a fixed, design-set time: when en_dco rises with the divider released, the
//             first DCO edge is placed so that the first fb rising edge comes phi0 after the
//             next reference rising edge at the start period (the start phase error).  If
//             en_dco rose with the divider still in reset, the DCO would start one period
//             after the falling edge and the divider would not count.
//   detector: samples fb on the reference rising edge; up = 1 when fb is low (late).
//   logic:    asrota_ctrl, clocked by clk_ref = 250 MHz; negedge flops see `up` half a cycle
//             after the detector decided.
// Register writes before enable: GAIN (tracking KP, KI), GAINACQ (four times each, at most
// 255: the acquisition gear), SCHED with the gain scheduling off (KP in 1/16 unit, KI in
// 1/256 unit), FINE preset, LOCKWIN; then CTRL = enable with the preset start (no band search).
//
// Usage: behav_loop dT_ps KP KI cycles u0 preset_hex phi0_ps out_prefix
// Writes out_prefix.edges (DCO rising edges of the last 16 reference cycles, ps),
// out_prefix.fb (every fb rising edge, ps), out_prefix.err (per reference cycle: k t_ref_ps
// up locked units) and prints `name = value` lines: enable_edge (reference cycle whose falling
// edge wrote CTRL.enable), lock_cycle (falling edges from that write to locked = 1, or -1),
// final_word, locked_end, lol_end.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <vector>

#include "Vasrota_ctrl.h"
#include "verilated.h"

static int popcount32(unsigned v) { return __builtin_popcount(v); }

int main(int argc, char **argv)
{
    if (argc != 9 && argc != 10) {
        std::fprintf(stderr, "usage: %s dT_ps KP KI cycles u0 preset_hex phi0_ps out_prefix"
                     " [lockwin_hex]\n",
                     argv[0]);
        return 2;
    }
    const double dT = std::atof(argv[1]);
    const int kp = std::atoi(argv[2]);
    const int ki = std::atoi(argv[3]);
    const int cycles = std::atoi(argv[4]);
    const double u0 = std::atof(argv[5]);
    const unsigned preset = (unsigned)std::strtoul(argv[6], nullptr, 16);
    const double phi0 = std::atof(argv[7]);
    const char *prefix = argv[8];
    // optional: the LOCKWIN register ((M << 8) | W), default M = 4, W = 16
    const unsigned lockwin = argc > 9 ? (unsigned)std::strtoul(argv[9], nullptr, 16) : 0x0410u;

    const double TREF = 4000.0, T0 = 250.0;
    const int NDIV = 16;

    VerilatedContext ctx;
    Vasrota_ctrl top{&ctx};
    top.clk_ref = 1;
    top.rst_n = 0;
    top.up = 0;
    top.fb = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();

    // register writes, one a falling edge, before and at enable
    struct Wr { unsigned addr, data; };
    auto x4 = [](int g) { return (unsigned)(4 * g > 255 ? 255 : 4 * g); };
    std::vector<Wr> writes = {{0x2, (unsigned)((ki << 8) | kp)}, {0x9, (x4(ki) << 8) | x4(kp)},
                              {0xA, 0x0100}, {0x5, preset}, {0x3, lockwin}, {0x0, 0x0005}};
    size_t wi = 0;
    int enable_edge = -1, lock_cycle = -1;

    bool running = false, released = false;
    double period = T0, next_edge = 0.0;
    long n_since_rel = 0;                  // DCO rising edges since the divider's release
    std::vector<double> fb_rise;           // fb rising edges
    size_t fb_seen = 0;                    // of them, given to the logic's fb input
    std::vector<double> tail;              // DCO rising edges in the last 16 reference cycles
    const double t_tail = (cycles - 16) * TREF;

    FILE *ferr = nullptr;
    {
        char name[512];
        std::snprintf(name, sizeof name, "%s.err", prefix);
        ferr = std::fopen(name, "w");
        if (!ferr) { std::perror(name); return 1; }
    }

    auto advance = [&](double t) {         // DCO edges up to and including time t
        if (!running) return;
        while (next_edge <= t) {
            if (released) {
                ++n_since_rel;
                if (n_since_rel % NDIV == NDIV / 2) fb_rise.push_back(next_edge);
            }
            if (next_edge >= t_tail) tail.push_back(next_edge);
            next_edge += period;
        }
    };
    auto units = [&]() { return popcount32(top.fine) + (top.dsm ? 1 : 0); };

    for (int k = 0; k < cycles; ++k) {
        const double t_rise = k * TREF, t_fall = t_rise + TREF / 2;
        // reference rising edge: the detector samples fb
        advance(t_rise);
        bool fb = released && n_since_rel > 0 && (n_since_rel % NDIV) >= NDIV / 2;
        top.up = fb ? 0 : 1;
        top.clk_ref = 1;
        top.eval();
        // falling edge: the logic (register write set up before the edge)
        advance(t_fall);
        if (wi < writes.size()) {
            top.reg_addr = writes[wi].addr;
            top.reg_wdata = writes[wi].data;
            top.reg_we = 1;
            if (writes[wi].addr == 0x0) enable_edge = k;
            ++wi;
        } else {
            top.reg_we = 0;
        }
        // the feedback clock: one pulse on fb for each fb rising edge since the last falling
        // edge (the logic's frequency check counts them)
        for (; fb_seen < fb_rise.size(); ++fb_seen) {
            top.fb = 1;
            top.eval();
            top.fb = 0;
            top.eval();
        }
        top.clk_ref = 0;
        top.eval();
        top.reg_we = 0;
        const double new_period = T0 + (units() - u0) * dT;
        // the divider: released (count 0) while div_rstb is high, held in reset while low
        if (top.div_rstb && !released) {
            released = true;
            n_since_rel = 0;
        }
        if (!top.div_rstb) {
            released = false;
            n_since_rel = 0;
        }
        if (top.en_dco && !running) {
            running = true;
            period = new_period;
            // first DCO edge: with the divider released, its 8th edge (the first fb rise)
            // lands phi0 after the next reference rising edge
            next_edge = released ? t_rise + TREF + phi0 - (NDIV / 2 - 1) * period
                                 : t_fall + period;
        } else if (running) {
            next_edge = t_fall + (next_edge - t_fall) * new_period / period;
            period = new_period;
        }
        if (!top.en_dco) running = false;
        if (lock_cycle < 0 && top.locked && enable_edge >= 0) lock_cycle = k - enable_edge;
        std::fprintf(ferr, "%d %.6f %d %d %d\n", k, t_rise, (int)top.up, (int)top.locked,
                     units());
    }
    std::fclose(ferr);
    advance(cycles * TREF - 1e-6);         // the last cycle's second half, for the TIE window

    char name[512];
    std::snprintf(name, sizeof name, "%s.edges", prefix);
    FILE *fe = std::fopen(name, "w");
    if (!fe) { std::perror(name); return 1; }
    for (double t : tail) std::fprintf(fe, "%.6f\n", t);
    std::fclose(fe);
    std::snprintf(name, sizeof name, "%s.fb", prefix);
    FILE *ff = std::fopen(name, "w");
    if (!ff) { std::perror(name); return 1; }
    for (double t : fb_rise) std::fprintf(ff, "%.6f\n", t);
    std::fclose(ff);

    top.reg_addr = 0x8;
    top.eval();
    std::printf("enable_edge = %d\n", enable_edge);
    std::printf("lock_cycle = %d\n", lock_cycle);
    std::printf("final_word = %u\n", (unsigned)top.reg_rdata);
    std::printf("locked_end = %d\n", (int)top.locked);
    std::printf("lol_end = %d\n", (int)top.lol);
    top.final();
    return 0;
}
