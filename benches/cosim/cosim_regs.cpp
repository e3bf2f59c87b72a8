// DPI-C helpers of the bench-only d_cosim wrapper asrota_cosim: its register-write list and
// its progress file.
//
// Reads `cosim_regs.hex` from the current folder (ngspice's run folder) with plain C stdio.
// The wrapper cannot use $fopen/$readmemh: ngspice's Verilator shim frees its
// VerilatedContext at the end of Cosim_setup, and Verilator's file functions then use the
// freed context (seen: "double free" inside VL_FOPEN_NN at the first eval).
//
// Format: one write a line, 10 hex digits CCCCAADDDD = cycle[15:0], address[7:0] (only
// [3:0] used), data[15:0]; blank lines and text after `//` or `#` are ignored.  At most 64
// lines.  A line that is not 10 hex digits stops the simulation (exit status 2): a bench
// must not run on a garbled list.  No file: no writes, and a note says so.
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <cstring>

static long long entries[64];
static int n_entries = -1;

static void load(void)
{
    n_entries = 0;
    FILE *fp = std::fopen("cosim_regs.hex", "r");
    if (!fp) {
        std::printf("asrota_cosim: no cosim_regs.hex here, no register writes\n");
        return;
    }
    char line[256];
    int lineno = 0;
    while (std::fgets(line, sizeof line, fp)) {
        ++lineno;
        char *cut = std::strstr(line, "//");
        if (cut) *cut = '\0';
        cut = std::strchr(line, '#');
        if (cut) *cut = '\0';
        char tok[256];
        int k = 0;
        for (char *p = line; *p; ++p)
            if (!std::isspace((unsigned char)*p)) tok[k++] = *p;
        tok[k] = '\0';
        if (k == 0) continue;
        bool ok = (k == 10);
        for (int i = 0; ok && i < k; ++i) ok = std::isxdigit((unsigned char)tok[i]) != 0;
        if (!ok || n_entries >= 64) {
            std::printf("asrota_cosim: cosim_regs.hex line %d is not a write (10 hex digits, "
                        "at most 64 lines): stopped\n", lineno);
            std::fflush(stdout);
            std::exit(2);
        }
        entries[n_entries++] = std::strtoll(tok, nullptr, 16);
    }
    std::fclose(fp);
    std::printf("asrota_cosim: %d register writes from cosim_regs.hex\n", n_entries);
}

// Entry i of the list, or -1 past its end.
extern "C" long long cosim_regs_entry(int i)
{
    if (n_entries < 0) load();
    if (i < 0 || i >= n_entries) return -1;
    return entries[i];
}

// Progress of a long run (benches/loop_progress.py): the cycle reached, rewritten whole in
// cosim_cycle.txt of the current folder (a reader may find it empty for a moment).
extern "C" void cosim_progress(int cycle)
{
    FILE *fp = std::fopen("cosim_cycle.txt", "w");
    if (!fp) return;
    std::fprintf(fp, "%d\n", cycle);
    std::fclose(fp);
}
