#include <string.h>

#include "d2d_access.h"

#define MAX_POINTS (D2D_PHASE_MAX + 2)

/* PRBS on every working lane at one code; pass is the lanes that saw no error, no loss of signal and a live clock */
static int measure(struct session *session, int code, uint32_t lanes, uint32_t *pass, uint32_t *active)
{
    int status = move_phase(session, code);

    if (status)
        return status;
    return check_errors(session, lanes, pass, active);
}

/* bisection between a failing and a passing code; edge is the passing code next to the failing one */
static int bisect_edge(struct session *session, int fail_code, int pass_code, uint32_t lanes, uint32_t *active,
                       int *edge)
{
    while (pass_code - fail_code > 1 || fail_code - pass_code > 1) {
        int middle = (fail_code + pass_code) / 2;
        uint32_t passed;
        int status = measure(session, middle, lanes, &passed, active);

        if (status)
            return status;
        if ((passed & lanes) == lanes)
            pass_code = middle;
        else
            fail_code = middle;
    }
    *edge = pass_code;
    return D2D_OK;
}

/* PHASE TRAINING */

int train_phase(struct session *session)
{
    struct d2d_state *state = session->state;
    const struct d2d_options *options = session->options;
    uint32_t lanes = working_lanes(state);
    uint32_t pass[MAX_POINTS], active, seen_active = ALL_LANES, ever_passed = 0;
    int codes[MAX_POINTS], count = 0;
    int status;

    if (!lanes)
        return D2D_OK;
    write_lane_controls(session, lanes, lane_control_value(MODE_PRBS, 0, 0, 1, 0));
    wait_clocks(session, FLUSH_CLOCKS);

    /* coarse sweep */
    for (int code = 0; code <= D2D_PHASE_MAX; code += (int)options->coarse_step)
        codes[count++] = code;
    if (codes[count - 1] != D2D_PHASE_MAX)
        codes[count++] = D2D_PHASE_MAX;
    for (int point = 0; point < count; point++) {
        status = measure(session, codes[point], lanes, &pass[point], &active);
        if (!status && !active)
            status = D2D_RX_CLOCK_STOPPED;
        if (status) {
            fail_lanes(session, lanes, D2D_LANE_NO_EYE);
            write_lane_controls(session, lanes, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
            return status;
        }
        seen_active &= active;
        ever_passed |= pass[point];
    }
    uint32_t blind = lanes & ~(seen_active & ever_passed);
    fail_lanes(session, blind, D2D_LANE_NO_EYE);
    write_lane_controls(session, blind, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
    lanes &= ~blind;
    if (!lanes)
        return D2D_OK;

    /* widest window of the module with a failing point on both sides, the most central on a tie */
    int best_first = -1, best_last = -1;
    for (int first = 1; first < count - 1; first++) {
        if ((pass[first - 1] & lanes) == lanes || (pass[first] & lanes) != lanes)
            continue;
        int last = first;
        while (last + 1 < count && (pass[last + 1] & lanes) == lanes)
            last++;
        if (last + 1 >= count)
            break;
        int width = codes[last] - codes[first];
        int best_width = best_first < 0 ? -1 : codes[best_last] - codes[best_first];
        int centre = codes[first] + codes[last] - D2D_PHASE_MAX;
        int best_centre = best_first < 0 ? 0 : codes[best_first] + codes[best_last] - D2D_PHASE_MAX;
        if (width > best_width || (width == best_width && (centre < 0 ? -centre : centre) <
                                                              (best_centre < 0 ? -best_centre : best_centre))) {
            best_first = first;
            best_last = last;
        }
        first = last;
    }
    if (best_first < 0) {
        fail_lanes(session, lanes, D2D_LANE_NO_EYE);
        write_lane_controls(session, lanes, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
        return D2D_NO_COMMON_EYE;
    }

    /* fine search of both edges between a failing and a passing point */
    int left, right;
    if ((status = bisect_edge(session, codes[best_first - 1], codes[best_first], lanes, &active, &left)) ||
        (status = bisect_edge(session, codes[best_last + 1], codes[best_last], lanes, &active, &right))) {
        fail_lanes(session, lanes, D2D_LANE_NO_EYE);
        return status;
    }

    state->eye_left = (uint8_t)left;
    state->eye_right = (uint8_t)right;
    return move_phase(session, (left + right) / 2);
}

/* ALIGNMENT AND FINAL CHECK */

/* base holds each lane's control bits to keep, or is NULL */
static int find_rotations(struct session *session, uint32_t lanes, const uint32_t *base, uint32_t *found)
{
    struct d2d_state *state = session->state;
    int status;

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(lanes, lane))
            reg_write(session, lane_control_address(lane),
                      (base ? base[lane] & ~(D2D_REGS__LANE_CONTROL__MODE_bm | D2D_REGS__LANE_CONTROL__CHECK_bm) : 0) |
                          lane_control_value(MODE_FRAMING, 0, 0, 0, 0));
    reg_write(session, ADDRESS(check_control), PUT(1, D2D_REGS__CHECK_CONTROL__CLEAR));
    if ((status = wait_snapshots(session, session->options->snapshots)))
        return status;
    *found = GET(reg_read(session, ADDRESS(rx_summary)), D2D_REGS__RX_SUMMARY__FRAME_FOUND) & lanes;
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(*found, lane))
            state->rotation[lane] =
                (uint8_t)GET(reg_read(session, lane_status_address(lane)), D2D_REGS__LANE_STATUS__FRAME_ROTATION);
    return session->error;
}

int align_lanes(struct session *session)
{
    struct d2d_state *state = session->state;
    uint32_t lanes = working_lanes(state), found, pass, active;
    int status;

    if (!lanes)
        return D2D_OK;
    if ((status = find_rotations(session, lanes, NULL, &found))) {
        fail_lanes(session, lanes, D2D_LANE_NO_FRAME);
        return status;
    }
    fail_lanes(session, lanes & ~found, D2D_LANE_NO_FRAME);
    write_lane_controls(session, lanes & ~found, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
    lanes &= found;

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(lanes, lane))
            reg_write(session, lane_control_address(lane), lane_control_value(MODE_PRBS, 0, state->rotation[lane], 1, 0));
    wait_clocks(session, FLUSH_CLOCKS);
    if ((status = check_errors(session, lanes, &pass, &active))) {
        fail_lanes(session, lanes, D2D_LANE_NO_EYE);
        return status;
    }
    fail_lanes(session, lanes & ~pass, D2D_LANE_NO_EYE);
    write_lane_controls(session, lanes & ~pass, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
    lanes &= pass;

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(lanes, lane))
            reg_write(session, lane_control_address(lane), lane_control_value(MODE_FABRIC, 0, state->rotation[lane], 0, 1));
    return session->error;
}

/* ENTRY POINTS */

static int finish(struct session *session, int status)
{
    if (session->error)
        return session->error;
    write_results(session);
    if (session->error)
        return session->error;
    return status ? status : first_failure(session->state);
}

int d2d_power_up(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    memset(state, 0, sizeof *state);
    status = search_levels(&session);
    if (!status)
        status = train_phase(&session);
    if (!status)
        status = align_lanes(&session);
    state->calibrated = !status && !session.error;
    return finish(&session, status);
}

int d2d_train_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    return finish(&session, train_phase(&session));
}

int d2d_align(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    return finish(&session, align_lanes(&session));
}

/* PHASE RE-TRIM */

struct phase_retrim {
    uint32_t lanes;
    uint32_t idle;                   /* tx_idle at the start */
    int withdrawn;
};

static int probe(struct session *session, struct phase_retrim *retrim, int code, int *passed)
{
    uint32_t pass, active;
    int status = measure(session, code, retrim->lanes, &pass, &active);

    if (status)
        return status;
    *passed = (pass & retrim->lanes) == retrim->lanes;
    uint32_t idle = GET(reg_read(session, ADDRESS(idle_status)), D2D_REGS__IDLE_STATUS__TX_IDLE);
    if (retrim->idle & ~idle)
        retrim->withdrawn = 1;
    return session->error;
}

/* Walks one edge outward while the code beyond it passes, or inward until it passes. */
static int find_edge(struct session *session, struct phase_retrim *retrim, int *edge, int direction, int inner,
                     int *seen)
{
    uint32_t limit = session->options->walk_limit;
    int passed, status;

    *seen = 0;
    if ((status = probe(session, retrim, *edge, &passed)) || retrim->withdrawn)
        return status;
    if (passed) {
        for (uint32_t step = 0; step < limit; step++) {
            int beyond = *edge + direction;
            if (beyond < 0 || beyond > D2D_PHASE_MAX)
                return D2D_OK;
            if ((status = probe(session, retrim, beyond, &passed)) || retrim->withdrawn)
                return status;
            if (!passed) {
                *seen = 1;
                return D2D_OK;
            }
            *edge = beyond;
        }
        return D2D_OK;
    }
    for (uint32_t step = 0; step < limit && *edge != inner; step++) {
        *edge -= direction;
        if ((status = probe(session, retrim, *edge, &passed)) || retrim->withdrawn)
            return status;
        if (passed) {
            *seen = 1;
            return D2D_OK;
        }
    }
    return D2D_OK;
}

int d2d_retrim_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    struct phase_retrim retrim;
    uint32_t control[D2D_LANES];
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    if (!state->calibrated)
        return D2D_NOT_CALIBRATED;

    memset(&retrim, 0, sizeof retrim);
    uint32_t idle_status = reg_read(&session, ADDRESS(idle_status));
    uint32_t idle = GET(idle_status, D2D_REGS__IDLE_STATUS__TX_IDLE);
    uint32_t ready = GET(idle_status, D2D_REGS__IDLE_STATUS__TX_READY);
    if (session.error)
        return session.error;
    if (((idle | ~ready) & ALL_LANES) != ALL_LANES)
        return D2D_NOT_IDLE;
    retrim.lanes = working_lanes(state);
    retrim.idle = idle;
    if (!retrim.lanes)
        return D2D_NOT_IDLE;

    int original = (int)GET(reg_read(&session, ADDRESS(phase_status)), D2D_REGS__PHASE_STATUS__CODE);
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (!BIT(retrim.lanes, lane))
            continue;
        control[lane] = reg_read(&session, lane_control_address(lane));
        reg_write(&session, lane_control_address(lane),
                  (control[lane] & ~D2D_REGS__LANE_CONTROL__MODE_bm) | lane_control_value(MODE_PRBS, 0, 0, 1, 0));
    }
    wait_clocks(&session, FLUSH_CLOCKS);

    int left = state->eye_left, right = state->eye_right, seen_left = 0, seen_right = 0;
    int centre = (left + right) / 2;
    status = find_edge(&session, &retrim, &left, -1, centre, &seen_left);
    if (!status && !retrim.withdrawn)
        status = find_edge(&session, &retrim, &right, +1, centre, &seen_right);

    /* an edge lost or an idle window ended: back to the old code and data path */
    if (status || retrim.withdrawn || !seen_left || !seen_right || left > right) {
        session.error = 0;
        int back = move_phase(&session, original);
        for (int lane = 0; lane < D2D_LANES; lane++)
            if (BIT(retrim.lanes, lane))
                reg_write(&session, lane_control_address(lane), control[lane]);
        if (session.error)
            return session.error;
        if (status)
            return status;
        if (back)
            return back;
        return retrim.withdrawn ? D2D_IDLE_WITHDRAWN : D2D_NO_EYE;
    }

    centre = (left + right) / 2;
    if ((status = move_phase(&session, centre)))
        return status;
    state->eye_left = (uint8_t)left;
    state->eye_right = (uint8_t)right;

    /* a move can shift the word boundary, so the framing word is looked for again */
    uint32_t aligned = retrim.lanes;
    if (centre != original) {
        if ((status = find_rotations(&session, retrim.lanes, control, &aligned)))
            return status;
        fail_lanes(&session, retrim.lanes & ~aligned, D2D_LANE_NO_FRAME);
    }
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (!BIT(retrim.lanes, lane))
            continue;
        uint32_t value = BIT(aligned, lane)
                             ? (control[lane] & ~D2D_REGS__LANE_CONTROL__ROTATION_bm) |
                                   PUT(state->rotation[lane], D2D_REGS__LANE_CONTROL__ROTATION)
                             : lane_control_value(MODE_HOLD, 0, 0, 0, 0);
        reg_write(&session, lane_control_address(lane), value);
    }
    return finish(&session, D2D_OK);
}

/* OPTIONS AND NAMES */

void d2d_default_options(struct d2d_options *options)
{
    options->settle = 2;
    options->votes_power_up = 3;
    options->votes_retrim = 7;
    options->decision_timeout = 16;
    options->step_wait = 1;
    options->coarse_step = 8;
    options->snapshots = 2;
    options->window = 24;
    options->poll_interval = 2;
    options->poll_limit = 64;
    options->walk_limit = 6;
}

uint32_t d2d_state_size(void)
{
    return (uint32_t)sizeof(struct d2d_state);
}

uint32_t d2d_options_size(void)
{
    return (uint32_t)sizeof(struct d2d_options);
}

const char *d2d_status_name(int status)
{
    switch (status) {
    case D2D_OK: return "ok";
    case D2D_OUT_OF_RANGE: return "level out of trim range";
    case D2D_STUCK: return "comparator stuck";
    case D2D_NO_DECISION: return "no decision";
    case D2D_NO_EYE: return "no eye found";
    case D2D_NO_FRAME: return "no framing word";
    case D2D_BAD_ARGUMENT: return "bad argument";
    case D2D_BUS_ERROR: return "bus error";
    case D2D_BAD_IDENTITY: return "identity register does not match";
    case D2D_ENGINE_TIMEOUT: return "calibration engine did not finish";
    case D2D_PHASE_TIMEOUT: return "phase code did not reach its target";
    case D2D_SNAPSHOT_TIMEOUT: return "snapshot did not advance";
    case D2D_RX_CLOCK_STOPPED: return "receive clock stopped";
    case D2D_NO_COMMON_EYE: return "no eye common to the working lanes";
    case D2D_NOT_IDLE: return "lanes not idle";
    case D2D_IDLE_WITHDRAWN: return "idle window withdrawn";
    case D2D_NOT_CALIBRATED: return "not calibrated";
    default: return "unknown status";
    }
}
