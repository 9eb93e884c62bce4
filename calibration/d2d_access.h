#ifndef D2D_ACCESS_H
#define D2D_ACCESS_H

#include <stddef.h>
#include <stdint.h>

#include "d2d_cal.h"
#include "d2d_regs.h"

#define ADDRESS(field) ((uint32_t)offsetof(d2d_regs_t, field))
#define GET(value, name) (((uint32_t)(value) & name##_bm) >> name##_bp)
#define PUT(value, name) (((uint32_t)(value) << name##_bp) & name##_bm)
#define BIT(mask, lane) (((mask) >> (lane)) & 1u)

#define ALL_LANES ((1u << D2D_LANES) - 1u)
#define DATA_LANES ((1u << D2D_DATA_LANES) - 1u)
#define TRIM_LANES 4
#define TRIM_REGS ((D2D_LANES + TRIM_LANES - 1) / TRIM_LANES)
#define TRIM_STRIDE (D2D_REGS__TRIM_REG__LANE1_bp - D2D_REGS__TRIM_REG__LANE0_bp)
#define RESULT_STRIDE (D2D_REGS__RESULT_REG__LANE1_bp - D2D_REGS__RESULT_REG__LANE0_bp)
#define RESULT_LANES 8
#define RESULT_REGS ((D2D_LANES + RESULT_LANES - 1) / RESULT_LANES)
#define SNAPSHOT_PERIOD 16
#define FLUSH_CLOCKS 16          /* word clocks for words already sent to reach the checker */

enum trim_kind { TRIM_DOWN = 0, TRIM_UP = 1 };

enum lane_mode { MODE_FABRIC = 0, MODE_PRBS = 1, MODE_FRAMING = 2, MODE_HOLD = 3 };

enum result_side { SIDE_TX = 0, SIDE_RX = 1 };

/* lane_control fields of the transmitter and of the receiver, which change apart */
#define TX_FIELDS (D2D_REGS__LANE_CONTROL__MODE_bm | D2D_REGS__LANE_CONTROL__HOLD_LEVEL_bm)
#define RX_FIELDS (D2D_REGS__LANE_CONTROL__ROTATION_bm | D2D_REGS__LANE_CONTROL__CHECK_bm | D2D_REGS__LANE_CONTROL__DELIVER_bm)

struct session {
    const struct d2d_bus *bus;
    const struct d2d_options *options;
    struct d2d_state *state;
    int error;                   /* first bus error, sticky */
    uint32_t lanes_written;      /* cal_lanes as last written, or ~0 */
    uint8_t trim_written[2][D2D_LANES];
    uint32_t trim_valid;         /* bit per trim kind: trim_written holds the register */
    uint32_t link_control;       /* link_control as last written */
    int link_control_valid;      /* link_control holds the register */
    uint32_t lane_control[D2D_LANES];
    uint32_t lane_control_valid; /* lanes whose lane_control entry holds the register */
    int window;                  /* a far window is asked for and not yet resumed */
};

/* BUS */
int session_open(struct session *session, const struct d2d_bus *bus, const struct d2d_options *options,
                 struct d2d_state *state);
uint32_t reg_read(struct session *session, uint32_t address);
void reg_write(struct session *session, uint32_t address, uint32_t value);
void wait_clocks(struct session *session, uint32_t clocks);

/* LANES */
uint32_t lane_control_address(int lane);
uint32_t lane_status_address(int lane);
uint32_t lane_control_value(int mode, int hold_level, int rotation, int check, int deliver);
void write_lane_controls(struct session *session, uint32_t lanes, uint32_t value);
void update_lane_controls(struct session *session, uint32_t lanes, uint32_t fields, uint32_t value);
uint32_t read_lane_control(struct session *session, int lane);
uint32_t working_lanes(const struct d2d_state *state, int side);
void write_results(struct session *session);
void fail_lanes(struct session *session, int side, uint32_t lanes, int result);
int first_failure(const struct d2d_state *state);

/* TRIM CODES */
uint32_t trim_address(int kind);
void read_trims(struct session *session, int kind, uint8_t codes[D2D_LANES]);
void write_trims(struct session *session, int kind, const uint8_t codes[D2D_LANES]);

/* WAITS */
int engine_step(struct session *session, uint32_t lanes, int select, int swap, uint32_t votes,
                uint32_t *decision, uint32_t *valid, uint32_t *unanimous);
int move_phase(struct session *session, int code);
int wait_snapshots(struct session *session, uint32_t count);
int check_errors(struct session *session, uint32_t lanes, uint32_t *pass, uint32_t *active);

/* LINK */
void set_link_state(struct session *session, int state);
int claim_transmitter(struct session *session, int claim);
int request_far(struct session *session, int source, int level);
int resume_far(struct session *session, int status);

/* STAGES, module failures only */
int search_levels(struct session *session);
int train_phase(struct session *session);
int align_lanes(struct session *session);

#endif
