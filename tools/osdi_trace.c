/* Pass-through wrapper around an OSDI model library: reports Newton iterates that leave the supply range.
 *
 * Build with `make trace`, then load build/osdi_trace.so in place of the model in a run folder's .spiceinit
 * (OSDI_TRACE_REAL names the real library). OSDI_TRACE_VOLTS (20), OSDI_TRACE_FROM (0 s) and
 * OSDI_TRACE_COUNT (200) set the threshold, the first time reported and the number of reports. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* leading part of the OSDI 0.4 descriptor, up to the evaluation entry */
struct node_info {
  char *name;
  char *units;
  char *residual_units;
  uint32_t resist_residual_off;
  uint32_t react_residual_off;
  uint32_t resist_limit_rhs_off;
  uint32_t react_limit_rhs_off;
  _Bool is_flow;
};

struct sim_info {
  char **names;
  double *vals;
  char **names_str;
  char **vals_str;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
};

struct descriptor_head {
  char *name;
  uint32_t num_nodes;
  uint32_t num_terminals;
  struct node_info *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  void *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src;
  uint32_t num_params;
  uint32_t num_instance_params;
  uint32_t num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset;
  uint32_t jacobian_ptr_resist_offset;
  uint32_t num_states;
  uint32_t state_idx_off;
  uint32_t bound_step_offset;
  uint32_t instance_size;
  uint32_t model_size;
  void *access;
  void *setup_model;
  void *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, struct sim_info *info);
};

struct handle { uint32_t kind; char *name; };

typedef void (*log_fn)(void *handle, char *msg, uint32_t lvl);

uint32_t OSDI_VERSION_MAJOR;
uint32_t OSDI_VERSION_MINOR;
uint32_t OSDI_NUM_DESCRIPTORS;
uint32_t OSDI_DESCRIPTOR_SIZE;
unsigned char OSDI_DESCRIPTORS[4][4096];
log_fn osdi_log;

static log_fn *real_log;
static uint32_t (*real_eval)(void *, void *, void *, struct sim_info *);
static const struct descriptor_head *head;
static double threshold = 20.0;
static long reports, report_limit = 200;
static double from_time = 0;
static double last_time = -1;
static long evals_at_time;

static void forward_log(void *handle, char *msg, uint32_t lvl) {
  if (osdi_log) osdi_log(handle, msg, lvl);
}

static void report(const char *what, struct handle *h, void *inst, struct sim_info *info) {
  const uint32_t *map = (const uint32_t *)((char *)inst + head->node_mapping_offset);
  fprintf(stderr, "osdi_trace: %s t=%.9g eval#%ld at this time, %s:", what, info->abstime, evals_at_time,
          h ? h->name : "?");
  for (uint32_t i = 0; i < head->num_nodes; i++) {
    double v = map[i] == UINT32_MAX ? NAN : info->prev_solve[map[i]];
    double r = head->nodes[i].resist_residual_off == UINT32_MAX
                   ? 0 : *(double *)((char *)inst + head->nodes[i].resist_residual_off);
    fprintf(stderr, " %s=%.4g(I %.3g)", head->nodes[i].name, v, r);
  }
  fprintf(stderr, "\n");
}

static uint32_t traced_eval(void *handle, void *inst, void *model, struct sim_info *info) {
  uint32_t flags = real_eval(handle, inst, model, info);
  if (info->abstime != last_time) {
    last_time = info->abstime;
    evals_at_time = 0;
  }
  evals_at_time++;
  if (reports >= report_limit || info->abstime <= from_time) return flags;
  const uint32_t *map = (const uint32_t *)((char *)inst + head->node_mapping_offset);
  int wild = 0, bad = 0;
  for (uint32_t i = 0; i < head->num_nodes; i++) {
    if (map[i] != UINT32_MAX) {
      double v = info->prev_solve[map[i]];
      if (!isfinite(v) || fabs(v) > threshold) wild = 1;
    }
    if (head->nodes[i].resist_residual_off != UINT32_MAX &&
        !isfinite(*(double *)((char *)inst + head->nodes[i].resist_residual_off)))
      bad = 1;
  }
  if (wild || bad) {
    reports++;
    report(bad ? "non-finite residual" : "wild voltage", handle, inst, info);
  }
  return flags;
}

__attribute__((constructor)) static void load_real(void) {
  const char *path = getenv("OSDI_TRACE_REAL");
  const char *limit = getenv("OSDI_TRACE_VOLTS");
  if (limit) threshold = atof(limit);
  const char *from = getenv("OSDI_TRACE_FROM");
  if (from) from_time = atof(from);
  const char *count = getenv("OSDI_TRACE_COUNT");
  if (count) report_limit = atol(count);
  void *lib = path ? dlopen(path, RTLD_NOW | RTLD_LOCAL) : NULL;
  if (!lib) {
    fprintf(stderr, "osdi_trace: set OSDI_TRACE_REAL to the model library (%s)\n", dlerror());
    exit(2);
  }
  OSDI_VERSION_MAJOR = *(uint32_t *)dlsym(lib, "OSDI_VERSION_MAJOR");
  OSDI_VERSION_MINOR = *(uint32_t *)dlsym(lib, "OSDI_VERSION_MINOR");
  OSDI_NUM_DESCRIPTORS = *(uint32_t *)dlsym(lib, "OSDI_NUM_DESCRIPTORS");
  OSDI_DESCRIPTOR_SIZE = *(uint32_t *)dlsym(lib, "OSDI_DESCRIPTOR_SIZE");
  if (OSDI_NUM_DESCRIPTORS != 1 || OSDI_DESCRIPTOR_SIZE > sizeof OSDI_DESCRIPTORS[0]) {
    fprintf(stderr, "osdi_trace: one descriptor of at most 4096 bytes expected\n");
    exit(2);
  }
  memcpy(OSDI_DESCRIPTORS[0], dlsym(lib, "OSDI_DESCRIPTORS"), OSDI_DESCRIPTOR_SIZE);
  head = (const struct descriptor_head *)OSDI_DESCRIPTORS[0];
  real_eval = head->eval;
  ((struct descriptor_head *)OSDI_DESCRIPTORS[0])->eval = traced_eval;
  real_log = (log_fn *)dlsym(lib, "osdi_log");
  if (real_log) *real_log = forward_log;
  fprintf(stderr, "osdi_trace: wrapping %s (%s, %u nodes), threshold %g V\n", path, head->name,
          head->num_nodes, threshold);
}
