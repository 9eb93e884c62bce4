#ifndef D2D_CAL_H
#define D2D_CAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

#define D2D_LANES 17                 /* 16 data lanes and the valid lane */
#define D2D_DATA_LANES 16
#define D2D_VALID_LANE 16
#define D2D_TRIM_MAX 31
#define D2D_PHASE_MAX 127

/*
 * The two polarities' flips lie twice the comparator's offset apart. The default separation_limit
 * is that separation for an offset of 6 sigma, in codes at the smallest trim step, rounded up.
 * The sigma is the largest that the calibration comparator's own offset rows allow (7 mV at either
 * tap; its mismatch bench measures 5.99 mV at the VDDQ/3 tap and 3.21 mV at 2 VDDQ/3 over 30
 * samples at tt). The step is level 2's mean step from code 16 to 31 at ss, 1.91 mV, times 0.85
 * for the last step against that mean in the model's level tables and 0.95 for VDDQ at 0.57 V.
 */
#define D2D_COMPARATOR_SIGMA_UV 7000
#define D2D_TRIM_STEP_MIN_UV 1550
#define D2D_SEPARATION_LIMIT ((12u * D2D_COMPARATOR_SIGMA_UV + D2D_TRIM_STEP_MIN_UV - 1u) / D2D_TRIM_STEP_MIN_UV)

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

    /* a lane failed; the code is that lane's tx_result or rx_result value */
    D2D_OUT_OF_RANGE = 2,
    D2D_STUCK = 3,
    D2D_NO_DECISION = 4,
    D2D_NO_EYE = 5,
    D2D_NO_FRAME = 6,
    D2D_COMPARATOR_FAULT = 7,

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
    D2D_NOT_CALIBRATED = 26,
    D2D_NO_ANSWER = 27,
    D2D_NOT_CLAIMED = 28
};

/* tx_result and rx_result values, four bits a lane */
enum d2d_lane_result {
    D2D_LANE_NOT_RUN = 0,
    D2D_LANE_TRIMMED = 1,        /* tx_result: levels trimmed; rx_result: trained and aligned */
    D2D_LANE_OUT_OF_RANGE = 2,
    D2D_LANE_STUCK = 3,
    D2D_LANE_NO_DECISION = 4,
    D2D_LANE_NO_EYE = 5,
    D2D_LANE_NO_FRAME = 6,
    D2D_LANE_COMPARATOR_FAULT = 7
};

/* link_control.state, announced to the far die */
enum d2d_link_state { D2D_LINK_RESET = 0, D2D_LINK_TRAINING = 1, D2D_LINK_TRAINED = 2, D2D_LINK_ALIGNED = 3 };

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
    uint32_t votes_confirm;     /* unanimous decisions at each confirmation code */
    uint32_t separation_limit;  /* codes by which the two polarities' flips may differ */
    uint32_t answer_timeout;    /* word clocks to wait for the far die's acknowledgement or the local window */
};

/* Kept by the caller from the power-up calibration to the re-trims. */
struct d2d_state {
    uint32_t calibrated;
    uint8_t tx_result[D2D_LANES];
    uint8_t rx_result[D2D_LANES];
    uint8_t trim_down[D2D_LANES];
    uint8_t trim_up[D2D_LANES];
    uint8_t flip[2][2][D2D_LANES];   /* [level: 0 down, 1 up][swap], first code past the flip */
    uint16_t estimate[2][D2D_LANES]; /* midpoint of the two flips in 1/16 code, filtered over re-trims */
    uint8_t sense[2][2][D2D_LANES];  /* decision below the flip */
    uint8_t rotation[D2D_LANES];
    uint8_t phase;
    uint8_t eye_left;                /* lowest and highest passing codes of the module's eye */
    uint8_t eye_right;
    uint32_t idle_lanes;             /* lanes that the last re-trim handled */
    uint32_t withdrawn_lanes;        /* lanes whose idle window ended during it */
    uint32_t realignments;           /* alignments rerun by d2d_service */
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
int d2d_service(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state);

#ifdef __cplusplus
}
#endif

#endif
