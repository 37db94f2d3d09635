/* Preloaded into ngspice, reports PSP103 evaluations with NaN residuals or wild iterates. */
/*
 * gcc -O1 -shared -fPIC -o osdi_nan_probe.so tools/osdi_nan_probe.c -ldl
 * NANPROBE_OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi NANPROBE_FROM=2.0543e-6 \
 *     LD_PRELOAD=$PWD/osdi_nan_probe.so ngspice -b run.sp
 *
 * The offsets are those of an OSDI 0.4 descriptor (360 bytes) on a 64-bit host.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <sys/mman.h>
#include <unistd.h>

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

typedef struct {
  char **names;
  double *vals;
  char **names_str;
  char **vals_str;
} SimParas;

typedef struct {
  SimParas paras;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
} SimInfo;

typedef uint32_t (*Eval)(void *, void *, void *, SimInfo *);

#define DESCRIPTOR_SIZE 360
#define OFF_NAME 0
#define OFF_NUM_NODES 8
#define OFF_NUM_TERMINALS 12
#define OFF_NODES 16
#define OFF_NODE_MAPPING 96
#define OFF_EVAL 152
#define WILD_VOLTS 20.0
#define MAX_WILD 100
#define MAX_NAN 20

static Eval original;
static char *descriptor;
static double from;
static long wild_reports;
static long nan_reports;

static void report(const char *kind, void *handle, void *inst, SimInfo *info, const char *detail) {
  uint32_t num_nodes = *(uint32_t *)(descriptor + OFF_NUM_NODES);
  Node *nodes = *(Node **)(descriptor + OFF_NODES);
  uint32_t *map = (uint32_t *)((char *)inst + *(uint32_t *)(descriptor + OFF_NODE_MAPPING));
  fprintf(stderr, "%s t=%.12g inst=%s %s V:", kind, info->abstime, *(char **)((char *)handle + 8), detail);
  for (uint32_t j = 0; j < num_nodes; j++)
    fprintf(stderr, " %s=%.6g", nodes[j].name, info->prev_solve[map[j]]);
  fprintf(stderr, "\n");
}

static uint32_t probed_eval(void *handle, void *inst, void *model, SimInfo *info) {
  uint32_t result = original(handle, inst, model, info);
  if (info->abstime < from)
    return result;

  uint32_t num_nodes = *(uint32_t *)(descriptor + OFF_NUM_NODES);
  uint32_t num_terminals = *(uint32_t *)(descriptor + OFF_NUM_TERMINALS);
  Node *nodes = *(Node **)(descriptor + OFF_NODES);
  uint32_t *map = (uint32_t *)((char *)inst + *(uint32_t *)(descriptor + OFF_NODE_MAPPING));

  /* terminal iterates far outside the supplies */
  for (uint32_t j = 0; j < num_terminals; j++) {
    if (fabs(info->prev_solve[map[j]]) > WILD_VOLTS && wild_reports < MAX_WILD) {
      wild_reports++;
      report("WILD", handle, inst, info, "");
      break;
    }
  }

  /* residuals that are not numbers */
  for (uint32_t i = 0; i < num_nodes; i++) {
    double resist = *(double *)((char *)inst + nodes[i].resist_residual_off);
    double react = nodes[i].react_residual_off == UINT32_MAX ? 0.0 :
                   *(double *)((char *)inst + nodes[i].react_residual_off);
    if ((!isfinite(resist) || !isfinite(react)) && nan_reports < MAX_NAN) {
      nan_reports++;
      report("NAN", handle, inst, info, nodes[i].name);
      break;
    }
  }
  return result;
}

__attribute__((constructor)) static void wrap_eval(void) {
  const char *path = getenv("NANPROBE_OSDI");
  if (!path)
    return;
  from = getenv("NANPROBE_FROM") ? atof(getenv("NANPROBE_FROM")) : 0.0;

  /* ngspice's later dlopen of the same file returns this handle */
  void *library = dlopen(path, RTLD_NOW | RTLD_GLOBAL);
  if (!library) {
    fprintf(stderr, "osdi_nan_probe: cannot open %s\n", path);
    return;
  }
  uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
  uint32_t *size = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
  if (!count || *count != 1 || !size || *size != DESCRIPTOR_SIZE) {
    fprintf(stderr, "osdi_nan_probe: %s is not a single OSDI 0.4 descriptor\n", path);
    return;
  }
  descriptor = dlsym(library, "OSDI_DESCRIPTORS");

  /* the descriptor sits in relocated read-only data */
  long page = sysconf(_SC_PAGESIZE);
  char *slot = descriptor + OFF_EVAL;
  mprotect((void *)((uintptr_t)slot & ~(uintptr_t)(page - 1)), 2 * page, PROT_READ | PROT_WRITE);
  original = *(Eval *)slot;
  *(Eval *)slot = probed_eval;
  fprintf(stderr, "osdi_nan_probe: wrapped %s\n", *(char **)(descriptor + OFF_NAME));
}
