#include <string.h>

#include "d2d_access.h"

/* BUS */

int session_open(struct session *session, const struct d2d_bus *bus, const struct d2d_options *options,
                 struct d2d_state *state)
{
    memset(session, 0, sizeof *session);
    if (!bus || !bus->read || !bus->write || !bus->wait || !options || !state)
        return D2D_BAD_ARGUMENT;
    if (options->votes_power_up == 0 || options->votes_retrim == 0 || options->coarse_step == 0 ||
        options->snapshots == 0 || options->window == 0 || options->poll_interval == 0 || options->poll_limit == 0 ||
        options->votes_confirm == 0 || options->answer_timeout == 0)
        return D2D_BAD_ARGUMENT;
    session->bus = bus;
    session->options = options;
    session->state = state;
    session->lanes_written = ~0u;
    return D2D_OK;
}

uint32_t reg_read(struct session *session, uint32_t address)
{
    uint32_t value = 0;

    if (session->error)
        return 0;
    if (session->bus->read(session->bus->context, address, &value)) {
        session->error = D2D_BUS_ERROR;
        return 0;
    }
    return value;
}

void reg_write(struct session *session, uint32_t address, uint32_t value)
{
    if (session->error)
        return;
    if (session->bus->write(session->bus->context, address, value))
        session->error = D2D_BUS_ERROR;
}

void wait_clocks(struct session *session, uint32_t clocks)
{
    if (!session->error && clocks)
        session->bus->wait(session->bus->context, clocks);
}

/* LANES */

uint32_t lane_control_address(int lane)
{
    return ADDRESS(lane_control) + 4u * (uint32_t)lane;
}

uint32_t lane_status_address(int lane)
{
    return ADDRESS(lane_status) + 4u * (uint32_t)lane;
}

uint32_t lane_control_value(int mode, int hold_level, int rotation, int check, int deliver)
{
    return PUT(mode, D2D_REGS__LANE_CONTROL__MODE) | PUT(hold_level, D2D_REGS__LANE_CONTROL__HOLD_LEVEL) |
           PUT(rotation, D2D_REGS__LANE_CONTROL__ROTATION) | PUT(check, D2D_REGS__LANE_CONTROL__CHECK) |
           PUT(deliver, D2D_REGS__LANE_CONTROL__DELIVER);
}

void write_lane_controls(struct session *session, uint32_t lanes, uint32_t value)
{
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (!BIT(lanes, lane))
            continue;
        reg_write(session, lane_control_address(lane), value);
        session->lane_control[lane] = value;
        session->lane_control_valid |= 1u << lane;
    }
}

uint32_t read_lane_control(struct session *session, int lane)
{
    if (!BIT(session->lane_control_valid, lane)) {
        session->lane_control[lane] = reg_read(session, lane_control_address(lane));
        if (!session->error)
            session->lane_control_valid |= 1u << lane;
    }
    return session->lane_control[lane];
}

/* Changes only the given fields, so the transmitter's source and the receiver's settings stay apart. */
void update_lane_controls(struct session *session, uint32_t lanes, uint32_t fields, uint32_t value)
{
    for (int lane = 0; lane < D2D_LANES; lane++) {
        if (!BIT(lanes, lane))
            continue;
        uint32_t present = read_lane_control(session, lane);
        uint32_t next = (present & ~fields) | (value & fields);
        if (next != present || session->error)
            write_lane_controls(session, 1u << lane, next);
    }
}

static uint8_t *results(struct d2d_state *state, int side)
{
    return side == SIDE_TX ? state->tx_result : state->rx_result;
}

uint32_t working_lanes(const struct d2d_state *state, int side)
{
    const uint8_t *result = side == SIDE_TX ? state->tx_result : state->rx_result;
    uint32_t lanes = 0;

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (result[lane] == D2D_LANE_TRIMMED)
            lanes |= 1u << lane;
    return lanes;
}

void write_results(struct session *session)
{
    for (int side = SIDE_TX; side <= SIDE_RX; side++) {
        uint32_t base = side == SIDE_TX ? ADDRESS(tx_result) : ADDRESS(rx_result);
        const uint8_t *result = results(session->state, side);
        for (int reg = 0; reg < RESULT_REGS; reg++) {
            uint32_t value = 0;
            for (int field = 0; field < RESULT_LANES && reg * RESULT_LANES + field < D2D_LANES; field++)
                value |= (uint32_t)(result[reg * RESULT_LANES + field] & 0xFu)
                         << (D2D_REGS__RESULT_REG__LANE0_bp + RESULT_STRIDE * field);
            reg_write(session, base + 4u * (uint32_t)reg, value);
        }
    }
}

void fail_lanes(struct session *session, int side, uint32_t lanes, int result)
{
    uint8_t *result_of = results(session->state, side);

    for (int lane = 0; lane < D2D_LANES; lane++)
        if (BIT(lanes, lane))
            result_of[lane] = (uint8_t)result;
}

/* the first failed lane's result, transmit side first */
int first_failure(const struct d2d_state *state)
{
    int trimmed = 0;

    for (int side = SIDE_TX; side <= SIDE_RX; side++) {
        const uint8_t *result = side == SIDE_TX ? state->tx_result : state->rx_result;
        for (int lane = 0; lane < D2D_LANES; lane++) {
            if (result[lane] == D2D_LANE_TRIMMED)
                trimmed = 1;
            else if (result[lane] != D2D_LANE_NOT_RUN)
                return result[lane];
        }
    }
    return trimmed ? D2D_OK : D2D_NOT_CALIBRATED;
}

/* TRIM CODES */

uint32_t trim_address(int kind)
{
    return kind == TRIM_UP ? ADDRESS(trim_up) : ADDRESS(trim_down);
}

void read_trims(struct session *session, int kind, uint8_t codes[D2D_LANES])
{
    for (int reg = 0; reg < TRIM_REGS; reg++) {
        uint32_t value = reg_read(session, trim_address(kind) + 4u * (uint32_t)reg);
        for (int field = 0; field < TRIM_LANES && TRIM_LANES * reg + field < D2D_LANES; field++)
            codes[TRIM_LANES * reg + field] = (uint8_t)((value >> (D2D_REGS__TRIM_REG__LANE0_bp + TRIM_STRIDE * field)) &
                                               (D2D_REGS__TRIM_REG__LANE0_bm >> D2D_REGS__TRIM_REG__LANE0_bp));
    }
    memcpy(session->trim_written[kind], codes, D2D_LANES);
    session->trim_valid |= 1u << kind;
}

/* Only registers whose codes changed are written, to keep the bus quiet. */
void write_trims(struct session *session, int kind, const uint8_t codes[D2D_LANES])
{
    for (int reg = 0; reg < TRIM_REGS; reg++) {
        const uint8_t *group = codes + TRIM_LANES * reg;
        size_t count = D2D_LANES - TRIM_LANES * reg < TRIM_LANES ? (size_t)(D2D_LANES - TRIM_LANES * reg) : TRIM_LANES;
        if ((session->trim_valid >> kind & 1u) && !memcmp(group, session->trim_written[kind] + TRIM_LANES * reg, count))
            continue;
        uint32_t value = 0;
        for (size_t field = 0; field < count; field++)
            value |= PUT(group[field], D2D_REGS__TRIM_REG__LANE0) << (TRIM_STRIDE * field);
        reg_write(session, trim_address(kind) + 4u * (uint32_t)reg, value);
        memcpy(session->trim_written[kind] + TRIM_LANES * reg, group, count);
    }
    session->trim_valid |= 1u << kind;
}

/* WAITS */

static uint32_t clamp(uint32_t value, uint32_t low, uint32_t high)
{
    return value < low ? low : value > high ? high : value;
}

int engine_step(struct session *session, uint32_t lanes, int select, int swap, uint32_t votes,
                uint32_t *decision, uint32_t *valid, uint32_t *unanimous)
{
    const struct d2d_options *options = session->options;
    uint32_t settle = clamp(options->settle, 0, D2D_REGS__CAL_CONTROL__SETTLE_bm >> D2D_REGS__CAL_CONTROL__SETTLE_bp);
    uint32_t limit = options->decision_timeout;

    votes = clamp(votes | 1u, 1, D2D_REGS__CAL_CONTROL__VOTES_bm >> D2D_REGS__CAL_CONTROL__VOTES_bp);
    if (lanes != session->lanes_written) {
        reg_write(session, ADDRESS(cal_lanes), PUT(lanes, D2D_REGS__CAL_LANES__MASK));
        session->lanes_written = lanes;
    }
    reg_write(session, ADDRESS(cal_control),
              PUT(1, D2D_REGS__CAL_CONTROL__START) | PUT(select, D2D_REGS__CAL_CONTROL__SELECT) |
                  PUT(swap, D2D_REGS__CAL_CONTROL__SWAP) | PUT(votes, D2D_REGS__CAL_CONTROL__VOTES) |
                  PUT(settle, D2D_REGS__CAL_CONTROL__SETTLE));

    /* Each decision takes about 6 word clocks through the synchronisers, so the first poll waits for most of that. */
    wait_clocks(session, settle + 5 * votes);
    uint32_t polls = options->poll_limit + (votes * 2 * (limit + 4)) / options->poll_interval;
    for (uint32_t poll = 0;; poll++) {
        uint32_t status = reg_read(session, ADDRESS(cal_status));
        if (session->error)
            return session->error;
        if (GET(status, D2D_REGS__CAL_STATUS__DONE) && !GET(status, D2D_REGS__CAL_STATUS__BUSY))
            break;
        if (poll >= polls)
            return D2D_ENGINE_TIMEOUT;
        wait_clocks(session, options->poll_interval);
    }

    *decision = GET(reg_read(session, ADDRESS(cal_decision)), D2D_REGS__CAL_DECISION__DECISION) & lanes;
    *valid = GET(reg_read(session, ADDRESS(cal_valid)), D2D_REGS__CAL_VALID__VALID) & lanes;
    if (unanimous)
        *unanimous = GET(reg_read(session, ADDRESS(cal_unanimous)), D2D_REGS__CAL_UNANIMOUS__UNANIMOUS) & lanes;
    return session->error;
}

int move_phase(struct session *session, int code)
{
    const struct d2d_options *options = session->options;
    uint32_t step_wait = clamp(options->step_wait, 1, D2D_REGS__PHASE__STEP_WAIT_bm >> D2D_REGS__PHASE__STEP_WAIT_bp);
    uint32_t status = reg_read(session, ADDRESS(phase_status));
    int present = (int)GET(status, D2D_REGS__PHASE_STATUS__CODE);
    uint32_t distance = (uint32_t)(present > code ? present - code : code - present);

    reg_write(session, ADDRESS(phase), PUT(code, D2D_REGS__PHASE__TARGET) | PUT(step_wait, D2D_REGS__PHASE__STEP_WAIT));
    if (session->error)
        return session->error;
    if (distance == 0)
        return D2D_OK;

    wait_clocks(session, distance * step_wait);
    uint32_t polls = options->poll_limit + (distance * step_wait) / options->poll_interval;
    for (uint32_t poll = 0;; poll++) {
        status = reg_read(session, ADDRESS(phase_status));
        if (session->error)
            return session->error;
        if ((int)GET(status, D2D_REGS__PHASE_STATUS__CODE) == code && !GET(status, D2D_REGS__PHASE_STATUS__MOVING))
            break;
        if (poll >= polls)
            return D2D_PHASE_TIMEOUT;
        wait_clocks(session, options->poll_interval);
    }
    session->state->phase = (uint8_t)code;
    return D2D_OK;
}

int wait_snapshots(struct session *session, uint32_t count)
{
    const struct d2d_options *options = session->options;
    uint32_t first = GET(reg_read(session, ADDRESS(snapshot_status)), D2D_REGS__SNAPSHOT_STATUS__SEQUENCE);
    uint32_t polls = options->poll_limit + (count + 1) * 3 * SNAPSHOT_PERIOD / options->poll_interval;

    if (count == 0)
        return session->error;
    wait_clocks(session, (count - 1) * SNAPSHOT_PERIOD);
    for (uint32_t poll = 0;; poll++) {
        uint32_t sequence = GET(reg_read(session, ADDRESS(snapshot_status)), D2D_REGS__SNAPSHOT_STATUS__SEQUENCE);
        if (session->error)
            return session->error;
        if (((sequence - first) & 0xFFu) >= count)
            return D2D_OK;
        if (poll >= polls)
            return D2D_SNAPSHOT_TIMEOUT;
        wait_clocks(session, options->poll_interval);
    }
}

/*
 * Errors are read from the first snapshot that completes after window word clocks have passed since
 * the clear, so it holds at least the last part of that window and nothing from before the clear.
 * A stopped receive clock never answers a snapshot, so since_clear stays at zero while the sequence
 * still advances.
 */
int check_errors(struct session *session, uint32_t lanes, uint32_t *pass, uint32_t *active)
{
    const struct d2d_options *options = session->options;
    uint32_t polls = options->poll_limit + 3 * SNAPSHOT_PERIOD / options->poll_interval;

    reg_write(session, ADDRESS(check_control), PUT(1, D2D_REGS__CHECK_CONTROL__CLEAR));
    uint32_t first = GET(reg_read(session, ADDRESS(snapshot_status)), D2D_REGS__SNAPSHOT_STATUS__SEQUENCE);
    wait_clocks(session, options->window);
    uint32_t after_window = GET(reg_read(session, ADDRESS(snapshot_status)), D2D_REGS__SNAPSHOT_STATUS__SEQUENCE);
    for (uint32_t poll = 0;; poll++) {
        uint32_t status = reg_read(session, ADDRESS(snapshot_status));
        if (session->error)
            return session->error;
        uint32_t sequence = GET(status, D2D_REGS__SNAPSHOT_STATUS__SEQUENCE);
        if (sequence != after_window && GET(status, D2D_REGS__SNAPSHOT_STATUS__SINCE_CLEAR) >= 1)
            break;
        if (((sequence - first) & 0xFFu) > 3 || poll >= polls) {
            uint32_t receive = reg_read(session, ADDRESS(active_summary));
            if (session->error)
                return session->error;
            *active = GET(receive, D2D_REGS__ACTIVE_SUMMARY__ACTIVE) & lanes;
            *pass = 0;
            return *active ? D2D_SNAPSHOT_TIMEOUT : D2D_RX_CLOCK_STOPPED;
        }
        wait_clocks(session, options->poll_interval);
    }

    uint32_t errors = GET(reg_read(session, ADDRESS(error_summary)), D2D_REGS__ERROR_SUMMARY__ERRORS);
    uint32_t los = GET(reg_read(session, ADDRESS(los_summary)), D2D_REGS__LOS_SUMMARY__LOS);
    *active = GET(reg_read(session, ADDRESS(active_summary)), D2D_REGS__ACTIVE_SUMMARY__ACTIVE) & lanes;
    *pass = ~(errors | los) & *active;
    return session->error;
}

/* LINK */

/* The state and the claim share a register, so the first change of either reads the other. */
static void read_link_control(struct session *session)
{
    if (!session->link_control_valid) {
        session->link_control = reg_read(session, ADDRESS(link_control));
        session->link_control_valid = !session->error;
    }
}

void set_link_state(struct session *session, int state)
{
    read_link_control(session);
    session->link_control = (session->link_control & ~D2D_REGS__LINK_CONTROL__STATE_bm) |
                            PUT(state, D2D_REGS__LINK_CONTROL__STATE);
    reg_write(session, ADDRESS(link_control), session->link_control);
}

/* The local window keeps far requests off this die's transmitter; it waits for a far window to end. */
int claim_transmitter(struct session *session, int claim)
{
    const struct d2d_options *options = session->options;
    uint32_t polls = options->poll_limit + options->answer_timeout / options->poll_interval;

    read_link_control(session);
    session->link_control = (session->link_control & ~D2D_REGS__LINK_CONTROL__CLAIM_bm) |
                            PUT(claim, D2D_REGS__LINK_CONTROL__CLAIM);
    reg_write(session, ADDRESS(link_control), session->link_control);
    for (uint32_t poll = 0;; poll++) {
        uint32_t status = reg_read(session, ADDRESS(link_status));
        if (session->error)
            return session->error;
        if ((int)GET(status, D2D_REGS__LINK_STATUS__CLAIMED) == claim)
            return D2D_OK;
        if (poll >= polls) {
            if (claim) {
                session->link_control &= ~D2D_REGS__LINK_CONTROL__CLAIM_bm;
                reg_write(session, ADDRESS(link_control), session->link_control);
            }
            return D2D_NOT_CLAIMED;
        }
        wait_clocks(session, options->poll_interval);
    }
}

/* Asks the far transmitter for a source and waits for its acknowledgement of this request. */
int request_far(struct session *session, int source, int level)
{
    const struct d2d_options *options = session->options;
    uint32_t polls = options->poll_limit + options->answer_timeout / options->poll_interval;

    reg_write(session, ADDRESS(request), PUT(source, D2D_REGS__REQUEST__SOURCE) |
                                             PUT(level, D2D_REGS__REQUEST__HOLD_LEVEL) |
                                             PUT(1, D2D_REGS__REQUEST__SEND));
    session->window = source != MODE_FABRIC;
    uint32_t sequence = GET(reg_read(session, ADDRESS(request_status)), D2D_REGS__REQUEST_STATUS__SEQUENCE);
    for (uint32_t poll = 0;; poll++) {
        uint32_t status = reg_read(session, ADDRESS(request_status));
        if (session->error)
            return session->error;
        if (GET(status, D2D_REGS__REQUEST_STATUS__SEQUENCE) == sequence && GET(status, D2D_REGS__REQUEST_STATUS__ACKED))
            return D2D_OK;
        if (poll >= polls)
            return D2D_NO_ANSWER;
        wait_clocks(session, options->poll_interval);
    }
}

/* Every path out of a window ends here, so the far fabric is never held by a forgotten request. */
int resume_far(struct session *session, int status)
{
    int error = session->error;

    if (!session->window && !status)
        return status;
    session->error = 0;
    int resumed = request_far(session, MODE_FABRIC, 0);
    if (error)
        return error;
    return status ? status : resumed;
}
