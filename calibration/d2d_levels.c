#include <string.h>

#include "d2d_access.h"

static const int held_level[2] = {1, 2};

/*
 * The flip code is the first code past the transition, so these two lie 3 to 4 codes on either
 * side of it. A decision at the flip itself sees less than a step of overdrive and would fail about
 * half of healthy lanes at 1 mV of comparator noise.
 */
#define CONFIRM_ABOVE 3
#define CONFIRM_BELOW 4

struct polarity {
    uint32_t answered;    /* every decision of the lane arrived */
    uint32_t flipped;     /* the decision differs between the rail codes */
    uint32_t at_zero;     /* decisions at code 0 */
    uint32_t confirmed;   /* unanimous on the expected side at both confirmation codes */
    uint8_t flip[D2D_LANES];
};

/* POWER-UP SEARCH */

/* Rails first, then a binary search on every lane that flips between them. */
static int search_polarity(struct session *session, int kind, int swap, uint32_t lanes, struct polarity *out)
{
    uint8_t codes[D2D_LANES], low[D2D_LANES], high[D2D_LANES];
    uint32_t decision, valid, at_max;
    uint32_t votes = session->options->votes_power_up;
    int status;

    memset(out, 0, sizeof *out);
    memset(codes, 0, sizeof codes);
    write_trims(session, kind, codes);
    if ((status = engine_step(session, lanes, kind, swap, votes, &out->at_zero, &valid, NULL)))
        return status;
    out->answered = valid;

    memset(codes, D2D_TRIM_MAX, sizeof codes);
    write_trims(session, kind, codes);
    if ((status = engine_step(session, lanes & out->answered, kind, swap, votes, &at_max, &valid, NULL)))
        return status;
    out->answered &= valid;
    out->flipped = (out->at_zero ^ at_max) & out->answered;

    for (int lane = 0; lane < D2D_LANES; lane++) {
        low[lane] = 0;
        high[lane] = D2D_TRIM_MAX;
    }
    for (;;) {
        uint32_t searching = 0;
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (BIT(out->flipped, lane) && high[lane] - low[lane] > 1) {
                searching |= 1u << lane;
                codes[lane] = (uint8_t)((low[lane] + high[lane]) / 2);
            }
        }
        if (!searching)
            break;
        write_trims(session, kind, codes);
        if ((status = engine_step(session, searching, kind, swap, votes, &decision, &valid, NULL)))
            return status;
        out->answered &= valid | ~searching;
        out->flipped &= out->answered;
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (!BIT(searching & valid, lane))
                continue;
            if (BIT(decision, lane) == BIT(out->at_zero, lane))
                low[lane] = codes[lane];
            else
                high[lane] = codes[lane];
        }
    }
    for (int lane = 0; lane < D2D_LANES; lane++)
        out->flip[lane] = high[lane];
    return D2D_OK;
}

/*
 * Each polarity's flip is decided again above and below it, clamped to the rails, and every vote
 * must fall on the side that the rails gave.
 */
static int confirm_polarity(struct session *session, int kind, int swap, uint32_t lanes, struct polarity *polarity)
{
    uint8_t codes[D2D_LANES];
    uint32_t decision, valid, unanimous;
    int status;

    polarity->confirmed = lanes;
    if (!lanes)
        return D2D_OK;
    for (int above = 1; above >= 0; above--) {
        memcpy(codes, session->trim_written[kind], sizeof codes);
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (!BIT(lanes, lane))
                continue;
            int code = above ? polarity->flip[lane] + CONFIRM_ABOVE : polarity->flip[lane] - CONFIRM_BELOW;
            codes[lane] = (uint8_t)(code < 0 ? 0 : code > D2D_TRIM_MAX ? D2D_TRIM_MAX : code);
        }
        write_trims(session, kind, codes);
        if ((status = engine_step(session, lanes, kind, swap, session->options->votes_confirm, &decision, &valid,
                                  &unanimous)))
            return status;
        uint32_t expected = above ? ~polarity->at_zero : polarity->at_zero;
        polarity->answered &= valid | ~lanes;
        polarity->confirmed &= valid & unanimous & ~(decision ^ expected);
    }
    return D2D_OK;
}

static int classify(const struct session *session, const struct polarity *plain, const struct polarity *swapped,
                    int lane)
{
    if (!BIT(plain->answered & swapped->answered, lane))
        return D2D_LANE_NO_DECISION;
    if (BIT(plain->flipped & swapped->flipped, lane)) {
        /* a working comparator inverts with the swap */
        if (BIT(plain->at_zero, lane) == BIT(swapped->at_zero, lane))
            return D2D_LANE_COMPARATOR_FAULT;
        if (!BIT(plain->confirmed & swapped->confirmed, lane))
            return D2D_LANE_COMPARATOR_FAULT;
        int separation = plain->flip[lane] - swapped->flip[lane];
        if ((uint32_t)(separation < 0 ? -separation : separation) > session->options->separation_limit)
            return D2D_LANE_COMPARATOR_FAULT;
        return D2D_LANE_TRIMMED;
    }
    if (!BIT(plain->flipped | swapped->flipped, lane) && BIT(plain->at_zero, lane) == BIT(swapped->at_zero, lane))
        return D2D_LANE_STUCK;
    return D2D_LANE_OUT_OF_RANGE;
}

/* the worse of a lane's two trims is reported */
static int severity(int result)
{
    switch (result) {
    case D2D_LANE_NO_DECISION: return 4;
    case D2D_LANE_STUCK: return 3;
    case D2D_LANE_COMPARATOR_FAULT: return 2;
    case D2D_LANE_OUT_OF_RANGE: return 1;
    default: return 0;
    }
}

static int search_kind(struct session *session, int kind, int verdict[D2D_LANES], uint8_t found[D2D_LANES])
{
    struct d2d_state *state = session->state;
    struct polarity polarity[2];
    int status;

    update_lane_controls(session, ALL_LANES, TX_FIELDS, lane_control_value(MODE_HOLD, held_level[kind], 0, 0, 0));
    for (int swap = 0; swap < 2; swap++)
        if ((status = search_polarity(session, kind, swap, ALL_LANES, &polarity[swap])))
            return status;

    uint32_t candidates = polarity[0].flipped & polarity[1].flipped & (polarity[0].at_zero ^ polarity[1].at_zero);
    for (int swap = 0; swap < 2; swap++)
        if ((status = confirm_polarity(session, kind, swap, candidates, &polarity[swap])))
            return status;

    for (int lane = 0; lane < D2D_LANES; lane++) {
        int result = classify(session, &polarity[0], &polarity[1], lane);
        if (severity(result) > severity(verdict[lane]))
            verdict[lane] = result;
        for (int swap = 0; swap < 2; swap++) {
            state->flip[kind][swap][lane] = polarity[swap].flip[lane];
            state->sense[kind][swap][lane] = (uint8_t)BIT(polarity[swap].at_zero, lane);
        }
        found[lane] = (uint8_t)((polarity[0].flip[lane] + polarity[1].flip[lane]) / 2);
        state->estimate[kind][lane] = (uint16_t)((polarity[0].flip[lane] + polarity[1].flip[lane]) * 8);
    }
    return D2D_OK;
}

/* Drops the local window after a bus error too, because a claim left standing would lock the far die out. */
static int release(struct session *session, int status)
{
    int error = session->error;

    session->error = 0;
    int released = claim_transmitter(session, 0);
    if (error)
        return error;
    return status ? status : released;
}

/*
 * The whole search runs in a local window, in which no far request may switch a transmitter while
 * its comparator decides. A failed lane keeps the codes it had and holds level 0.
 */
int search_levels(struct session *session)
{
    struct d2d_state *state = session->state;
    uint8_t before[2][D2D_LANES], found[2][D2D_LANES];
    int verdict[D2D_LANES];
    int status;

    uint32_t identity = reg_read(session, ADDRESS(id));
    if (session->error)
        return session->error;
    if (GET(identity, D2D_REGS__ID__LANES) != D2D_LANES || GET(identity, D2D_REGS__ID__TRIM_BITS) != 5 ||
        GET(identity, D2D_REGS__ID__PHASE_BITS) != 7)
        return D2D_BAD_IDENTITY;

    reg_write(session, ADDRESS(control), PUT(0, D2D_REGS__CONTROL__DIVIDER_RESET));
    reg_write(session, ADDRESS(cal_timeout), PUT(session->options->decision_timeout, D2D_REGS__CAL_TIMEOUT__LIMIT));
    read_trims(session, TRIM_DOWN, before[TRIM_DOWN]);
    read_trims(session, TRIM_UP, before[TRIM_UP]);
    if (session->error)
        return session->error;
    if ((status = claim_transmitter(session, 1)))
        return status;

    for (int lane = 0; lane < D2D_LANES; lane++)
        verdict[lane] = D2D_LANE_TRIMMED;
    for (int kind = TRIM_DOWN; kind <= TRIM_UP && !status; kind++)
        status = search_kind(session, kind, verdict, found[kind]);

    /* after a module failure every lane fails, as undecided when the engine timed out */
    if (status) {
        session->error = 0;
        for (int lane = 0; lane < D2D_LANES; lane++)
            verdict[lane] = status == D2D_ENGINE_TIMEOUT ? D2D_LANE_NO_DECISION : D2D_LANE_NOT_RUN;
    }

    uint32_t failed = 0;
    for (int lane = 0; lane < D2D_LANES; lane++) {
        state->tx_result[lane] = (uint8_t)verdict[lane];
        if (verdict[lane] != D2D_LANE_TRIMMED) {
            failed |= 1u << lane;
            found[TRIM_DOWN][lane] = before[TRIM_DOWN][lane];
            found[TRIM_UP][lane] = before[TRIM_UP][lane];
        }
    }
    write_trims(session, TRIM_DOWN, found[TRIM_DOWN]);
    write_trims(session, TRIM_UP, found[TRIM_UP]);
    memcpy(state->trim_down, found[TRIM_DOWN], D2D_LANES);
    memcpy(state->trim_up, found[TRIM_UP], D2D_LANES);
    update_lane_controls(session, ALL_LANES & ~failed, TX_FIELDS, lane_control_value(MODE_FABRIC, 0, 0, 0, 0));
    update_lane_controls(session, failed, TX_FIELDS, lane_control_value(MODE_HOLD, 0, 0, 0, 0));
    return release(session, status);
}

int d2d_search_levels(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    status = search_levels(&session);
    write_results(&session);
    if (session.error)
        return session.error;
    return status ? status : first_failure(state);
}

/* RE-TRIM */

#define ESTIMATE_UNIT 16         /* estimate steps a code */
#define ESTIMATE_JUMP 48         /* a new midpoint this far off replaces the estimate */
#define CODE_HYSTERESIS 12       /* estimate beyond the middle of the present code that moves it */

/*
 * Crosstalk from live neighbours spreads single decisions over several codes, so a plain midpoint
 * would walk the code from one re-trim to the next. The estimate moves a quarter of the way to each
 * new midpoint unless they lie three codes or more apart, and the code follows it with 3/4 of a code
 * of hysteresis.
 */
static uint8_t follow(uint16_t *estimate, int midpoint, int code)
{
    int value = *estimate;
    int innovation = midpoint - value;

    if (innovation >= ESTIMATE_JUMP || innovation <= -ESTIMATE_JUMP)
        value = midpoint;
    else
        value += innovation / 4;
    *estimate = (uint16_t)value;

    int centre = code * ESTIMATE_UNIT + ESTIMATE_UNIT / 2;
    if (value - centre > CODE_HYSTERESIS || centre - value > CODE_HYSTERESIS)
        code = value / ESTIMATE_UNIT;
    return (uint8_t)(code < 0 ? 0 : code > D2D_TRIM_MAX ? D2D_TRIM_MAX : code);
}

struct retrim {
    uint32_t lanes;                     /* lanes still in their idle window */
    uint32_t withdrawn;
    uint32_t failed;                    /* lanes whose walk lost a decision or ran to its limit */
    uint32_t source[D2D_LANES];         /* transmit fields of lane_control before the re-trim */
    uint8_t before[2][D2D_LANES];
    uint8_t codes[2][D2D_LANES];        /* codes on the pins during the re-trim */
};

/* The valid lane marks the words of every data lane, so it is free only while all of them are idle. */
static uint32_t idle_lanes(struct session *session)
{
    uint32_t idle = GET(reg_read(session, ADDRESS(idle_status)), D2D_REGS__IDLE_STATUS__TX_IDLE) & DATA_LANES;

    if (idle == DATA_LANES)
        idle |= 1u << D2D_VALID_LANE;
    return idle;
}

/* Old codes and transmit source back; the receive fields of lane_control are never touched here. */
static void give_back(struct session *session, struct retrim *retrim, uint32_t lanes)
{
    if (!lanes)
        return;
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (!BIT(lanes, lane))
            continue;
        retrim->codes[TRIM_DOWN][lane] = retrim->before[TRIM_DOWN][lane];
        retrim->codes[TRIM_UP][lane] = retrim->before[TRIM_UP][lane];
    }
    write_trims(session, TRIM_DOWN, retrim->codes[TRIM_DOWN]);
    write_trims(session, TRIM_UP, retrim->codes[TRIM_UP]);
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(lanes, lane))
            update_lane_controls(session, 1u << lane, TX_FIELDS, retrim->source[lane]);
    retrim->lanes &= ~lanes;
}

/* At a step boundary a lane whose idle window ended gets its codes and data path back. */
static void release_withdrawn(struct session *session, struct retrim *retrim)
{
    uint32_t idle = idle_lanes(session);
    uint32_t ended = retrim->lanes & ~idle;

    if (session->error)
        return;
    give_back(session, retrim, ended);
    retrim->withdrawn |= ended;
}

/*
 * Walk each lane's flip from where the last search left it. The flip code is the first code past the
 * transition, so the lane is settled when the code below it decides as the low side and the flip code
 * as the high side. A lane that loses a decision or is still walking at the limit fails and gets its
 * old codes back at once, since stale codes would walk it anywhere.
 */
static int walk_polarity(struct session *session, struct retrim *retrim, int kind, int swap, uint32_t *out_of_range)
{
    struct d2d_state *state = session->state;
    uint32_t votes = session->options->votes_retrim;
    int flip[D2D_LANES], below[D2D_LANES], at[D2D_LANES];
    uint32_t decision, valid;
    int status;

    for (int lane = 0; lane < D2D_LANES; lane++) {
        flip[lane] = state->flip[kind][swap][lane];
        if (flip[lane] < 1)
            flip[lane] = 1;
        below[lane] = at[lane] = -1;
    }

    uint32_t walking = retrim->lanes & ~*out_of_range;
    for (uint32_t step = 0; walking && step < 2 + session->options->walk_limit; step++) {
        /* every walking lane needs exactly one decision: below its flip, or at it */
        uint32_t asked_below = 0;
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (!BIT(walking, lane))
                continue;
            if (below[lane] < 0) {
                retrim->codes[kind][lane] = (uint8_t)(flip[lane] - 1);
                asked_below |= 1u << lane;
            } else {
                retrim->codes[kind][lane] = (uint8_t)flip[lane];
            }
        }
        write_trims(session, kind, retrim->codes[kind]);
        if ((status = engine_step(session, walking, kind, swap, votes, &decision, &valid, NULL)))
            return status;

        uint32_t silent = walking & ~valid;
        walking &= ~silent;
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (!BIT(walking, lane))
                continue;
            int low_side = BIT(decision, lane) == state->sense[kind][swap][lane];
            if (BIT(asked_below, lane))
                below[lane] = low_side;
            else
                at[lane] = !low_side;
            if (below[lane] < 0 || at[lane] < 0)
                continue;
            if (below[lane] && at[lane]) {
                walking &= ~(1u << lane);
            } else if (!below[lane]) {
                /* the transition lies lower: the code below becomes the new flip */
                flip[lane]--;
                at[lane] = 1;
                below[lane] = -1;
            } else {
                flip[lane]++;
                below[lane] = 1;
                at[lane] = -1;
            }
            if (flip[lane] < 1 || flip[lane] > D2D_TRIM_MAX) {
                *out_of_range |= 1u << lane;
                walking &= ~(1u << lane);
            }
        }
        retrim->failed |= silent;
        give_back(session, retrim, silent);

        release_withdrawn(session, retrim);
        walking &= retrim->lanes;
        if (session->error)
            return session->error;
    }
    retrim->failed |= walking;
    give_back(session, retrim, walking);

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(retrim->lanes & ~*out_of_range, lane))
            state->flip[kind][swap][lane] = (uint8_t)flip[lane];
    return session->error;
}

static int walk_levels(struct session *session, struct retrim *retrim, uint32_t *out_of_range)
{
    int status = D2D_OK;

    for (int kind = TRIM_DOWN; kind <= TRIM_UP && !status; kind++) {
        /* only the transmit source changes, so words already on their way are still delivered */
        update_lane_controls(session, retrim->lanes, TX_FIELDS,
                             lane_control_value(MODE_HOLD, held_level[kind], 0, 0, 0));
        for (int swap = 0; swap < 2 && !status; swap++)
            status = walk_polarity(session, retrim, kind, swap, out_of_range);
    }
    return status;
}

int d2d_retrim_levels(const struct d2d_bus *bus, const struct d2d_options *options, struct d2d_state *state)
{
    struct session session;
    struct retrim retrim;
    uint32_t out_of_range = 0;
    int status = session_open(&session, bus, options, state);

    if (status)
        return status;
    if (!state->calibrated)
        return D2D_NOT_CALIBRATED;

    memset(&retrim, 0, sizeof retrim);
    retrim.lanes = idle_lanes(&session) & working_lanes(state, SIDE_TX);
    state->idle_lanes = retrim.lanes;
    state->withdrawn_lanes = 0;
    if (session.error)
        return session.error;
    if (!retrim.lanes)
        return D2D_NOT_IDLE;

    read_trims(&session, TRIM_DOWN, retrim.before[TRIM_DOWN]);
    read_trims(&session, TRIM_UP, retrim.before[TRIM_UP]);
    memcpy(retrim.codes, retrim.before, sizeof retrim.codes);
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(retrim.lanes, lane))
            retrim.source[lane] = read_lane_control(&session, lane) & TX_FIELDS;
    reg_write(&session, ADDRESS(cal_timeout), PUT(options->decision_timeout, D2D_REGS__CAL_TIMEOUT__LIMIT));
    if (session.error)
        return session.error;
    if ((status = claim_transmitter(&session, 1)))
        return status;

    if ((status = walk_levels(&session, &retrim, &out_of_range))) {
        /* put every lane back as it was before handing the failure up */
        session.error = 0;
        give_back(&session, &retrim, retrim.lanes);
        return release(&session, status);
    }

    /* new codes from the flips, old codes where a level left the trim range */
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (BIT(retrim.failed, lane))
            state->tx_result[lane] = D2D_LANE_NO_DECISION;
        if (!BIT(retrim.lanes, lane))
            continue;
        if (BIT(out_of_range, lane)) {
            retrim.codes[TRIM_DOWN][lane] = retrim.before[TRIM_DOWN][lane];
            retrim.codes[TRIM_UP][lane] = retrim.before[TRIM_UP][lane];
            state->tx_result[lane] = D2D_LANE_OUT_OF_RANGE;
            continue;
        }
        for (int kind = TRIM_DOWN; kind <= TRIM_UP; kind++)
            retrim.codes[kind][lane] = follow(&state->estimate[kind][lane],
                                              (state->flip[kind][0][lane] + state->flip[kind][1][lane]) * 8,
                                              retrim.before[kind][lane]);
        state->trim_down[lane] = retrim.codes[TRIM_DOWN][lane];
        state->trim_up[lane] = retrim.codes[TRIM_UP][lane];
    }
    write_trims(&session, TRIM_DOWN, retrim.codes[TRIM_DOWN]);
    write_trims(&session, TRIM_UP, retrim.codes[TRIM_UP]);
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(retrim.lanes, lane))
            update_lane_controls(&session, 1u << lane, TX_FIELDS, retrim.source[lane]);
    state->withdrawn_lanes = retrim.withdrawn;
    uint32_t failed = retrim.failed | out_of_range;
    if (failed)
        write_results(&session);
    status = release(&session, D2D_OK);
    if (status)
        return status;
    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(failed, lane))
            return state->tx_result[lane];
    return retrim.withdrawn ? D2D_IDLE_WITHDRAWN : D2D_OK;
}
