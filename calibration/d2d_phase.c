#include <string.h>

#include "d2d_access.h"

#define MAX_POINTS (D2D_PHASE_MAX + 2)

/* PRBS on every lane at one code; pass is the lanes that saw no error, no loss of signal and a live clock */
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

static void checkers(struct session *session, uint32_t lanes, int on)
{
    update_lane_controls(session, lanes, D2D_REGS__LANE_CONTROL__CHECK_bm | D2D_REGS__LANE_CONTROL__DELIVER_bm,
                         PUT(on, D2D_REGS__LANE_CONTROL__CHECK));
}

/* PHASE TRAINING */

/*
 * The far transmitter sends PRBS7 on every lane for the whole sweep, inside a window that its logic
 * grants. At power-up every lane is a candidate, since this die does not know which of the far drivers
 * trimmed, and a lane that never passes is reported as no eye. A later training keeps to the lanes
 * that trained before.
 */
static int sweep_phase(struct session *session)
{
    struct d2d_state *state = session->state;
    const struct d2d_options *options = session->options;
    uint32_t lanes = working_lanes(state, SIDE_RX) ? working_lanes(state, SIDE_RX) : ALL_LANES;
    uint32_t pass[MAX_POINTS], active, seen_active = ALL_LANES, ever_passed = 0;
    int codes[MAX_POINTS], count = 0;
    int status;

    checkers(session, lanes, 1);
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
            fail_lanes(session, SIDE_RX, lanes, D2D_LANE_NO_EYE);
            return status;
        }
        seen_active &= active;
        ever_passed |= pass[point];
    }
    uint32_t blind = lanes & ~(seen_active & ever_passed);
    fail_lanes(session, SIDE_RX, blind, D2D_LANE_NO_EYE);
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
        fail_lanes(session, SIDE_RX, lanes, D2D_LANE_NO_EYE);
        return D2D_NO_COMMON_EYE;
    }

    /* fine search of both edges, the right one first because the sweep ended at the top code */
    int left, right;
    if ((status = bisect_edge(session, codes[best_last + 1], codes[best_last], lanes, &active, &right)) ||
        (status = bisect_edge(session, codes[best_first - 1], codes[best_first], lanes, &active, &left))) {
        fail_lanes(session, SIDE_RX, lanes, D2D_LANE_NO_EYE);
        return status;
    }
    state->eye_left = (uint8_t)left;
    state->eye_right = (uint8_t)right;

    /* the centre is checked here, while the far die still sends PRBS7, which needs no word boundary */
    uint32_t passed;
    if ((status = measure(session, (left + right) / 2, lanes, &passed, &active))) {
        fail_lanes(session, SIDE_RX, lanes, D2D_LANE_NO_EYE);
        return status;
    }
    fail_lanes(session, SIDE_RX, lanes & ~passed, D2D_LANE_NO_EYE);
    fail_lanes(session, SIDE_RX, lanes & passed, D2D_LANE_TRIMMED);
    return D2D_OK;
}

int train_phase(struct session *session)
{
    /* the code walks to the sweep's first point while the far die answers, which the link in
       training allows */
    uint32_t step_wait = session->options->step_wait ? session->options->step_wait : 1;
    reg_write(session, ADDRESS(phase), PUT(0, D2D_REGS__PHASE__TARGET) | PUT(step_wait, D2D_REGS__PHASE__STEP_WAIT));
    int status = request_far(session, MODE_PRBS, 0);

    if (status) {
        fail_lanes(session, SIDE_RX, ALL_LANES, D2D_LANE_NO_EYE);
        return status;
    }
    status = sweep_phase(session);
    checkers(session, ALL_LANES, 0);
    if (!status)
        set_link_state(session, D2D_LINK_TRAINED);
    return status;
}

/* ALIGNMENT */

static int find_rotations(struct session *session, uint32_t lanes, uint32_t *found)
{
    struct d2d_state *state = session->state;
    int status;

    update_lane_controls(session, lanes, RX_FIELDS, 0);
    reg_write(session, ADDRESS(check_control), PUT(1, D2D_REGS__CHECK_CONTROL__CLEAR));
    if ((status = wait_snapshots(session, session->options->snapshots)))
        return status;
    *found = GET(reg_read(session, ADDRESS(frame_summary)), D2D_REGS__FRAME_SUMMARY__FRAME_FOUND) & lanes;
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(*found, lane))
            state->rotation[lane] =
                (uint8_t)GET(reg_read(session, lane_status_address(lane)), D2D_REGS__LANE_STATUS__FRAME_ROTATION);
    return session->error;
}

/* Rotations from the far die's framing word, then fabric words delivered on the lanes that found it. */
static int realign(struct session *session, uint32_t lanes)
{
    struct d2d_state *state = session->state;
    uint32_t found;
    int status;

    if (!lanes)
        return D2D_OK;
    if ((status = request_far(session, MODE_FRAMING, 0)) || (status = find_rotations(session, lanes, &found))) {
        fail_lanes(session, SIDE_RX, lanes, D2D_LANE_NO_FRAME);
        return status;
    }
    fail_lanes(session, SIDE_RX, lanes & ~found, D2D_LANE_NO_FRAME);
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(found, lane))
            update_lane_controls(session, 1u << lane, RX_FIELDS,
                                 PUT(state->rotation[lane], D2D_REGS__LANE_CONTROL__ROTATION) |
                                     PUT(1, D2D_REGS__LANE_CONTROL__DELIVER));
    return session->error;
}

/*
 * The resume request goes out after the link is announced aligned, so the message that ends the far
 * die's window also tells it that this receiver takes fabric data.
 */
static int open_link(struct session *session)
{
    uint32_t lanes = working_lanes(session->state, SIDE_RX);

    if (!BIT(lanes, D2D_VALID_LANE) || !(lanes & DATA_LANES))
        return resume_far(session, D2D_OK);
    set_link_state(session, D2D_LINK_ALIGNED);
    return resume_far(session, D2D_OK);
}

int align_lanes(struct session *session)
{
    int status = realign(session, working_lanes(session->state, SIDE_RX));

    if (status)
        return resume_far(session, status);
    return open_link(session);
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
    set_link_state(&session, D2D_LINK_TRAINING);
    status = search_levels(&session);
    if (!status)
        status = train_phase(&session);
    if (!status)
        status = align_lanes(&session);
    else
        status = resume_far(&session, status);
    state->calibrated = !status && !session.error;
    return finish(&session, status);
}

int d2d_train_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    set_link_state(&session, D2D_LINK_TRAINING);
    status = resume_far(&session, train_phase(&session));
    return finish(&session, status);
}

int d2d_align(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    set_link_state(&session, D2D_LINK_TRAINED);
    return finish(&session, align_lanes(&session));
}

/* PHASE RE-TRIM */

struct phase_retrim {
    uint32_t lanes;
};

static int probe(struct session *session, struct phase_retrim *retrim, int code, int *passed)
{
    uint32_t pass, active;
    int status = measure(session, code, retrim->lanes, &pass, &active);

    if (status)
        return status;
    *passed = (pass & retrim->lanes) == retrim->lanes;
    return session->error;
}

/* Walks one edge outward while the code beyond it passes, or inward until it passes. */
static int find_edge(struct session *session, struct phase_retrim *retrim, int *edge, int direction, int inner,
                     int *seen)
{
    uint32_t limit = session->options->walk_limit;
    int passed, status;

    *seen = 0;
    if ((status = probe(session, retrim, *edge, &passed)))
        return status;
    if (passed) {
        for (uint32_t step = 0; step < limit; step++) {
            int beyond = *edge + direction;
            if (beyond < 0 || beyond > D2D_PHASE_MAX)
                return D2D_OK;
            if ((status = probe(session, retrim, beyond, &passed)))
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
        if ((status = probe(session, retrim, *edge, &passed)))
            return status;
        if (passed) {
            *seen = 1;
            return D2D_OK;
        }
    }
    return D2D_OK;
}

/*
 * The far die holds its fabric words in a PRBS7 window while both eye edges are probed, so the code
 * never moves under live data. Every path ends with the window resumed.
 */
int d2d_retrim_phase(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    struct phase_retrim retrim;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    if (!state->calibrated)
        return D2D_NOT_CALIBRATED;
    memset(&retrim, 0, sizeof retrim);
    retrim.lanes = working_lanes(state, SIDE_RX);
    if (!retrim.lanes)
        return D2D_NOT_CALIBRATED;

    int original = (int)GET(reg_read(&session, ADDRESS(phase_status)), D2D_REGS__PHASE_STATUS__CODE);
    if ((status = request_far(&session, MODE_PRBS, 0)))
        return resume_far(&session, status);
    checkers(&session, retrim.lanes, 1);
    wait_clocks(&session, FLUSH_CLOCKS);

    int left = state->eye_left, right = state->eye_right, seen_left = 0, seen_right = 0;
    int centre = (left + right) / 2;
    status = find_edge(&session, &retrim, &left, -1, centre, &seen_left);
    if (!status)
        status = find_edge(&session, &retrim, &right, +1, centre, &seen_right);

    /* an edge lost: back to the old code */
    if (status || !seen_left || !seen_right || left > right) {
        session.error = 0;
        int back = move_phase(&session, original);
        checkers(&session, retrim.lanes, 0);
        update_lane_controls(&session, retrim.lanes, D2D_REGS__LANE_CONTROL__DELIVER_bm,
                             PUT(1, D2D_REGS__LANE_CONTROL__DELIVER));
        status = resume_far(&session, status ? status : back ? back : D2D_NO_EYE);
        return session.error ? session.error : status;
    }

    centre = (left + right) / 2;
    if ((status = move_phase(&session, centre)))
        return resume_far(&session, status);
    state->eye_left = (uint8_t)left;
    state->eye_right = (uint8_t)right;
    checkers(&session, retrim.lanes, 0);

    /* a move can shift the word boundary, so the framing word is looked for again */
    if (centre != original)
        status = realign(&session, retrim.lanes);
    else
        update_lane_controls(&session, retrim.lanes, D2D_REGS__LANE_CONTROL__DELIVER_bm,
                             PUT(1, D2D_REGS__LANE_CONTROL__DELIVER));
    return finish(&session, resume_far(&session, status));
}

/* LINK SERVICE */

/*
 * Called now and then by the system. A far die that went silent or restarted may have moved its word
 * boundary, and a receive clock that stopped leaves the dividers in any state, so both rerun the
 * alignment (the latter after a divider reset). The logic keeps the link announced below aligned
 * until its sticky flag is cleared here.
 */
int d2d_service(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    if (!state->calibrated)
        return D2D_NOT_CALIBRATED;
    uint32_t link = reg_read(&session, ADDRESS(link_status));
    if (session.error)
        return session.error;
    int rx_lost = (int)GET(link, D2D_REGS__LINK_STATUS__RX_LOST);
    int far_restart = (int)GET(link, D2D_REGS__LINK_STATUS__FAR_RESTART);
    if (!rx_lost && !far_restart)
        return D2D_OK;

    set_link_state(&session, D2D_LINK_TRAINED);
    if (rx_lost) {
        reg_write(&session, ADDRESS(control), PUT(1, D2D_REGS__CONTROL__DIVIDER_RESET));
        wait_clocks(&session, 4);
        reg_write(&session, ADDRESS(control), PUT(0, D2D_REGS__CONTROL__DIVIDER_RESET));
    }
    reg_write(&session, ADDRESS(link_clear), PUT(rx_lost, D2D_REGS__LINK_CLEAR__RX_LOST) |
                                                 PUT(far_restart, D2D_REGS__LINK_CLEAR__FAR_RESTART));
    state->realignments++;
    status = realign(&session, working_lanes(state, SIDE_RX));
    if (status)
        return finish(&session, resume_far(&session, status));
    return finish(&session, open_link(&session));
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
    options->window = 12;
    options->poll_interval = 2;
    options->poll_limit = 64;
    options->walk_limit = 6;
    options->votes_confirm = 3;
    options->separation_limit = D2D_SEPARATION_LIMIT;
    options->answer_timeout = 4000;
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
    case D2D_COMPARATOR_FAULT: return "comparator faulty";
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
    case D2D_NO_ANSWER: return "far die did not acknowledge";
    case D2D_NOT_CLAIMED: return "local window not granted";
    default: return "unknown status";
    }
}
