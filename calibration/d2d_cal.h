#ifndef D2D_CAL_H
#define D2D_CAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

#define D2D_LANES 16
#define D2D_TRIM_MAX 31
#define D2D_PHASE_MAX 127

/* Register access. read returns 0 on success and nonzero on a bus error (PSLVERR). */
struct d2d_bus {
    int (*read)(void *context, uint32_t address, uint32_t *value);
    int (*write)(void *context, uint32_t address, uint32_t value);
    void (*wait)(void *context, uint32_t word_clocks);
    void *context;
};

/* RETURN CODES */

enum d2d_status {
    D2D_OK = 0,

    /* a lane failed; the code is that lane's cal_result value */
    D2D_OUT_OF_RANGE = 2,
    D2D_STUCK = 3,
    D2D_NO_DECISION = 4,
    D2D_NO_EYE = 5,
    D2D_NO_FRAME = 6,

    /* the module failed */
    D2D_BAD_ARGUMENT = 16,
    D2D_BUS_ERROR = 17,
    D2D_BAD_IDENTITY = 18,
    D2D_ENGINE_TIMEOUT = 19,
    D2D_PHASE_TIMEOUT = 20,
    D2D_SNAPSHOT_TIMEOUT = 21,
    D2D_RX_CLOCK_STOPPED = 22,
    D2D_NO_COMMON_EYE = 23,
    D2D_NOT_IDLE = 24,
    D2D_IDLE_WITHDRAWN = 25,
    D2D_NOT_CALIBRATED = 26
};

/* cal_result values, four bits a lane */
enum d2d_lane_result {
    D2D_LANE_NOT_RUN = 0,
    D2D_LANE_TRIMMED = 1,
    D2D_LANE_OUT_OF_RANGE = 2,
    D2D_LANE_STUCK = 3,
    D2D_LANE_NO_DECISION = 4,
    D2D_LANE_NO_EYE = 5,
    D2D_LANE_NO_FRAME = 6
};

struct d2d_options {
    uint32_t settle;            /* word clocks from a start to the first decision */
    uint32_t votes_power_up;    /* decisions a search step at power-up, odd */
    uint32_t votes_retrim;      /* decisions a step while neighbours carry data, odd */
    uint32_t decision_timeout;  /* cal_timeout.limit, word clocks */
    uint32_t step_wait;         /* word clocks between two phase steps */
    uint32_t coarse_step;       /* codes between two points of the coarse phase sweep */
    uint32_t snapshots;         /* snapshots to wait for the framing matcher */
    uint32_t window;            /* word clocks of PRBS after a clear before errors are read */
    uint32_t poll_interval;     /* word clocks between two polls */
    uint32_t poll_limit;        /* polls beyond the longest expected wait before a time-out */
    uint32_t walk_limit;        /* re-trim steps a polarity or an eye edge may walk */
};

/* Kept by the caller from the power-up calibration to the re-trims. */
struct d2d_state {
    uint32_t calibrated;
    uint8_t result[D2D_LANES];
    uint8_t trim_down[D2D_LANES];
    uint8_t trim_up[D2D_LANES];
    uint8_t flip[2][2][D2D_LANES];   /* [level: 0 down, 1 up][swap], first code past the flip */
    uint16_t estimate[2][D2D_LANES]; /* midpoint of the two flips in 1/16 code, filtered over re-trims */
    uint8_t sense[2][2][D2D_LANES];  /* decision below the flip */
    uint8_t rotation[D2D_LANES];
    uint8_t phase;
    uint8_t eye_left;                /* lowest and highest passing codes of the module's eye */
    uint8_t eye_right;
    uint16_t idle_lanes;             /* lanes that the last re-trim handled */
    uint16_t withdrawn_lanes;        /* lanes whose idle window ended during it */
};

void d2d_default_options(struct d2d_options *options);
uint32_t d2d_state_size(void);
uint32_t d2d_options_size(void);
const char *d2d_status_name(int status);

int d2d_power_up(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);
int d2d_search_levels(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);
int d2d_train_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);
int d2d_align(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);
int d2d_retrim_levels(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);
int d2d_retrim_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);

#ifdef __cplusplus
}
#endif

#endif
