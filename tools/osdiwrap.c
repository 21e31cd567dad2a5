/* osdiwrap: a diagnosis aid for the kit's OSDI devices in ngspice, preloaded (LD_PRELOAD); not product code and
 * not used by any bench or row.
 *
 * ngspice evaluates an OSDI device (the kit's PSP MOS) at the last Newton iterate, with no voltage limiting, and
 * retries a rejected time step from that iterate; an iterate that runs away ends as 'timestep too small'
 * (docs/design-notes.md, section Whole chip). This library wraps the eval function of every OSDI descriptor that
 * ngspice loads and writes one line for each evaluation whose terminal voltages are not finite or lie outside
 * +-OSDIWRAP_VLIM volts, or whose resistive residuals are not finite:
 *     t=<abstime> VOLT|NANRES <instance> flags=<sim flags> ret=<eval flags> <terminal>=<volts> ...
 * and, at exit, "osdiwrap: N evaluations, M out of bounds". python/tempbridge/runaway.py reads the lines.
 * Environment: OSDIWRAP_VLIM (volts, default 30), OSDIWRAP_LOG (a file to append to; default stderr),
 * OSDIWRAP_MAX (lines written at most, default 2000; the count at exit includes the rest).
 * It finds eval by the OSDI descriptor's fixed leading fields (the same in versions 0.3 to 0.5 of the interface:
 * name, node counts, node list, ..., access, setup_model, setup_instance, eval), and patches the pointer in the
 * loaded library's copy of the descriptor. Build: cc -O2 -shared -fPIC -o osdiwrap.so tools/osdiwrap.c -ldl */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;
typedef struct { uint32_t kind; char *name; } Handle;   /* ngspice's handle: the instance's name */
typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off;
    uint32_t react_residual_off;
    uint32_t resist_limit_rhs_off;
    uint32_t react_limit_rhs_off;
    _Bool is_flow;
} Node;
typedef uint32_t (*eval_t)(void *, void *, void *, SimInfo *);

/* byte offsets of the descriptor's leading fields on a 64-bit machine */
enum { OFF_NAME = 0, OFF_NUM_NODES = 8, OFF_NUM_TERMINALS = 12, OFF_NODES = 16, OFF_NODE_MAPPING = 96,
       OFF_EVAL = 152 };

#define SLOTS 8
static char *slot_desc[SLOTS];
static eval_t slot_eval[SLOTS];
static int nslots;
static double vlim = 30.0;
static long written, maxlines = 2000, evals, outside;
static FILE *out;

static void check(int s, Handle *h, void *inst, SimInfo *info, uint32_t ret) {
    char *d = slot_desc[s];
    uint32_t nn = *(uint32_t *)(d + OFF_NUM_NODES), nt = *(uint32_t *)(d + OFF_NUM_TERMINALS);
    uint32_t *map = (uint32_t *)((char *)inst + *(uint32_t *)(d + OFF_NODE_MAPPING));
    Node *nodes = *(Node **)(d + OFF_NODES);
    int kind = 0;
    for (uint32_t i = 0; i < nt; i++) {
        double v = info->prev_solve[map[i]];
        if (!isfinite(v) || fabs(v) > vlim) kind = 1;
    }
    for (uint32_t i = 0; i < nn && !kind; i++)
        if (nodes[i].resist_residual_off != UINT32_MAX &&
            !isfinite(*(double *)((char *)inst + nodes[i].resist_residual_off)))
            kind = 2;
    if (!kind) return;
    outside++;
    if (written++ >= maxlines) return;
    fprintf(out, "t=%.9e %s %s flags=%#x ret=%#x", info->abstime, kind == 1 ? "VOLT" : "NANRES",
            h && h->name ? h->name : "?", info->flags, ret);
    for (uint32_t i = 0; i < nt; i++) fprintf(out, " %s=%.4g", nodes[i].name, info->prev_solve[map[i]]);
    fputc('\n', out);
    fflush(out);
}

#define WRAP(n) \
    static uint32_t wrap##n(void *h, void *inst, void *model, SimInfo *info) { \
        uint32_t r = slot_eval[n](h, inst, model, info); \
        evals++; \
        check(n, (Handle *)h, inst, info, r); \
        return r; \
    }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static const eval_t wraps[SLOTS] = {wrap0, wrap1, wrap2, wrap3, wrap4, wrap5, wrap6, wrap7};

static void at_exit(void) {
    if (out) fprintf(out, "osdiwrap: %ld evaluations, %ld out of bounds\n", evals, outside);
}

static void open_log(void) {
    const char *e = getenv("OSDIWRAP_LOG");
    out = e ? fopen(e, "a") : stderr;
    if (!out) out = stderr;
    if ((e = getenv("OSDIWRAP_VLIM"))) vlim = atof(e);
    if ((e = getenv("OSDIWRAP_MAX"))) maxlines = atol(e);
    atexit(at_exit);
}

void *dlopen(const char *file, int mode) {
    static void *(*real)(const char *, int);
    if (!real) real = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *lib = real(file, mode);
    size_t n = file ? strlen(file) : 0;
    if (!lib || n < 5 || strcmp(file + n - 5, ".osdi")) return lib;
    if (!out) open_log();
    uint32_t *num = dlsym(lib, "OSDI_NUM_DESCRIPTORS");
    uint32_t *size = dlsym(lib, "OSDI_DESCRIPTOR_SIZE");
    char *descs = dlsym(lib, "OSDI_DESCRIPTORS");
    if (!num || !descs) {
        fprintf(out, "osdiwrap: %s has no OSDI descriptors; not wrapped\n", file);
        return lib;
    }
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t i = 0; i < *num; i++) {
        if (nslots == SLOTS || (i > 0 && !size)) {
            fprintf(out, "osdiwrap: %s: descriptor %u not wrapped\n", file, i);
            break;
        }
        char *d = descs + (size_t)i * (size ? *size : 0);
        uintptr_t at = (uintptr_t)(d + OFF_EVAL) & ~(uintptr_t)(page - 1);
        if (mprotect((void *)at, 2 * (size_t)page, PROT_READ | PROT_WRITE)) {
            fprintf(out, "osdiwrap: %s: mprotect failed; not wrapped\n", file);
            break;
        }
        slot_desc[nslots] = d;
        slot_eval[nslots] = *(eval_t *)(d + OFF_EVAL);
        *(eval_t *)(d + OFF_EVAL) = wraps[nslots];
        fprintf(out, "osdiwrap: %s: %s wrapped, %u terminals\n", file, *(char **)(d + OFF_NAME),
                *(uint32_t *)(d + OFF_NUM_TERMINALS));
        nslots++;
    }
    return lib;
}
