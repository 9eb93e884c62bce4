# Calibration library

The library trims the driver levels, trains the module's phase code, aligns the word boundary and refreshes all three in idle windows. It reaches the logic through its registers alone, by one bus interface, so the same code runs in the cocotb bench and in any Python tool through ctypes. Each die of a link runs its own copy on its own registers. The library keeps no state of its own outside the caller's `struct d2d_state`, so two dies' copies run side by side in one process. It never waits on the far die's library: it asks the far transmitter for a source through its own logic, whose responder on the far die answers. `make -C calibration` builds `build/libd2dcal.so` with gcc, and `make -C calibration regs` regenerates `d2d_regs.h` from the register map.

## Bus

The caller fills `struct d2d_bus` with three functions and a context pointer.

| Member | Does |
| --- | --- |
| `read(context, address, &value)` | one APB read, returns nonzero on PSLVERR |
| `write(context, address, value)` | one APB write, returns nonzero on PSLVERR |
| `wait(context, word_clocks)` | lets that many word clocks pass |

Addresses and fields come from `d2d_regs.h` (`offsetof(d2d_regs_t, field)` and the `_bm`/`_bp` macros). Every poll is bounded by `poll_limit` polls plus the longest time the awaited step can take, so a dead block ends in a status code, never in a hang.

The word clocks of the power-up and the re-trims are those of an APB master that completes each access in two `pclk` cycles, back to back, with no software time between accesses. A master with one idle `pclk` after each access takes longer than 4,000 word clocks to power up.

## Functions

Each function takes the bus, a `struct d2d_options` (from `d2d_default_options`) and a `struct d2d_state` that the caller keeps from the power-up to the re-trims.

| Function | Does |
| --- | --- |
| `d2d_power_up` | announces the link in training, releases `divider_reset`, then runs the three steps below on all 17 lanes and announces it aligned |
| `d2d_search_levels` | searches `trim_down` (level +1 held, tap VDDQ/3) and `trim_up` (level +2, tap 2 VDDQ/3) of this die's drivers |
| `d2d_train_phase` | asks the far die for PRBS7, sweeps this die's phase code coarsely then finely on the PRBS checkers, code at the centre of the common eye |
| `d2d_align` | asks the far die for the framing word, `frame_rotation` to `rotation`, words delivered, resume |
| `d2d_retrim_levels` | walks both trims of the lanes with `tx_idle` from their present flips |
| `d2d_retrim_phase` | finds both eye edges around the present code inside a PRBS7 window of the far die, re-centres, realigns, resumes |
| `d2d_service` | after `rx_lost` (with a divider reset) or `far_restart`, realigns and announces the link aligned again |

## Level search

The engine clocks the comparator of every lane at once, so each search step costs one engine run for all 17 lanes (the 16 data lanes and the valid lane). For each trim and each polarity of the comparator the library tests the rail codes 0 and 31 first, then searches between them for the first code past the flip. The code written is the midpoint of the two polarities' flips, which cancels the comparator's offset.

Each flip is then decided again 3 codes above it and 4 codes below it, clamped to the rails, with `votes_confirm` decisions that must all be equal (`cal_unanimous`) and lie on the side that the rails gave. Both codes sit 3 to 4 codes from the transition, about 7 mV at 2 mV a code. A confirmation at the flip itself would see less than a step of overdrive and fail about half of healthy lanes at 1 mV of comparator noise. The confirmations add 8 engine steps to the 28 of the search, one for each trim, polarity and side.

A lane is trimmed only when its two polarities flip in opposite senses, both flips are confirmed, and the flips lie at most `separation_limit` codes apart. A working comparator inverts with the swap, so a swap input that does nothing gives the same sense twice, and a noisy comparator rarely votes unanimously 7 mV from its tap. The flips lie twice the comparator's offset apart, so the default limit is the separation of a comparator with 6 sigma of offset, in codes at the smallest trim step (`D2D_SEPARATION_LIMIT` in `d2d_cal.h`).

A lane fails when either polarity shows no flip between the rails (level out of trim range, even when the other polarity flips), when both show none and give the same output at every code (comparator stuck), when a decision does not arrive (`cal_valid` low), or when it fails one of the checks above (comparator faulty). Where the two trims disagree, the result reported is the first of no decision, stuck, comparator faulty and out of range.

The search runs inside a local window (`link_control.claim`, granted in `link_status.claimed`), in which no far request may switch a transmitter while its comparator decides. At the end a trimmed lane sends fabric words and a failed lane keeps the codes it had and holds level 0. Only the transmit fields of `lane_control` are written, then the window is released. Every exit releases it, and a window not granted within `answer_timeout` word clocks ends the search with `D2D_NOT_CLAIMED` before any lane is touched.

## Re-trim

A re-trim runs in a local window too, while the neighbours may carry data, whose crosstalk spreads single decisions over several codes. It therefore takes a majority of `votes_retrim` decisions a step, walks each flip from where the last search left it, and moves the code through a filtered estimate. The estimate goes a quarter of the way to each new midpoint unless the two lie three codes or more apart, and the code follows it with 3/4 of a code of hysteresis.

- A data lane is re-trimmed while its `idle_status.tx_idle` is set. The valid lane marks the words of every data lane, so it is re-trimmed only while all 16 data lanes are idle, and its window ends when any of them ends.
- A lane whose window ends gets its previous codes and transmit source back at the next step boundary.
- A lane whose decision does not arrive, or whose walk is still moving after `walk_limit` + 2 steps, fails with `no_decision` and gets its previous codes and transmit source back at once. The function returns the failure. A walk at its limit is not counted as a faulty comparator, because a level that drifted further than the walk can follow looks the same. A power-up search tells the two apart.
- Held levels and restored sources change only the transmit fields of `lane_control`. Its receive fields belong to the receiver.

## Far requests

The receiver's training needs the far transmitter's source, so the library writes a request (`request`: PRBS7, framing word, a held level or resume) and polls `request_status` until that request's sequence number is acknowledged, for at most `answer_timeout` word clocks (`D2D_NO_ANSWER`). The logic repeats the request until the far responder answers and renews it while the window lasts. Every path out of a window, failures included, writes the resume. The far die's responder serves the request once its own local window has ended, so a power-up that asks while the far die still searches its levels waits for that search.

## Phase

Training sweeps the phase code in steps of `coarse_step` while the far die sends PRBS7 on every lane. The code walks to the sweep's first point while the far die answers. A point passes for the module when every receiving lane shows no error, no loss of signal and an active receive clock. At power-up every lane is a candidate, since this die does not know which far drivers trimmed, and a lane that never passes fails with no eye. Only a run of passing points with a failing point on both sides counts as an eye, and the widest one is refined at both edges by bisection, the upper edge first because the sweep ends at the top code. The code is the centre of the two edges, checked once more before the framing word is asked for. The phase re-trim probes each edge inside a PRBS7 window and walks it by at most `walk_limit` codes, and looks for the framing word again after a move.

The trained phase code holds while the core supply stays within the 18 mV (1% of VDD) of its value at training that the timing budget allows. A larger change, such as 1.8 to 1.71 V with the codes held, makes the lane lose bits, so the phase must be trained again before fabric traffic, because a phase re-trim follows an eye edge by at most `walk_limit` codes.

## Link state

The library announces its link state in `link_control.state`: training from the start of a power-up, trained after phase training, aligned once the rotations are set, just before the resume. The far die takes fabric words only while this die announces aligned. `d2d_service` answers the logic's sticky flags. After `rx_lost` it pulses `divider_reset` and realigns, and after `far_restart` it realigns, because a far transmitter back from reset may have moved its word boundary. It clears the flags before the realignment and announces trained until it ends.

## Status codes

A function returns the first failed lane's result, transmit side first, or a module failure. Every lane's transmit result (levels) is written to `tx_result` and its receive result (phase and alignment) to `rx_result`, four bits a lane. The lane results take codes 2 to 7 of this table, with 0 for a lane not run and 1 for a lane trimmed (`tx_result`) or trained and aligned (`rx_result`).

| Code | Name | Meaning |
| --- | --- | --- |
| 0 | `D2D_OK` | every lane calibrated |
| 2 | `D2D_OUT_OF_RANGE` | a level lies beyond the trim range |
| 3 | `D2D_STUCK` | a comparator gives one output at every code and polarity |
| 4 | `D2D_NO_DECISION` | a comparator did not answer within `cal_timeout`, or a re-trim's walk reached its limit |
| 5 | `D2D_NO_EYE` | a lane passed no eye with both edges seen, or failed the final check |
| 6 | `D2D_NO_FRAME` | no framing word was found |
| 7 | `D2D_COMPARATOR_FAULT` | a comparator's polarities flip in one sense, a flip is not confirmed unanimously 3 codes above and 4 below, or the flips lie more than `separation_limit` codes apart |
| 16 | `D2D_BAD_ARGUMENT` | missing bus function, options or state, or a zero option |
| 17 | `D2D_BUS_ERROR` | a bus access answered with an error |
| 18 | `D2D_BAD_IDENTITY` | the identity register gives another lane count or code width |
| 19 | `D2D_ENGINE_TIMEOUT` | the calibration engine did not finish |
| 20 | `D2D_PHASE_TIMEOUT` | the phase code did not reach its target |
| 21 | `D2D_SNAPSHOT_TIMEOUT` | no snapshot arrived after a clear although the receive clock runs |
| 22 | `D2D_RX_CLOCK_STOPPED` | snapshots end with the activity bits low |
| 23 | `D2D_NO_COMMON_EYE` | the working lanes share no eye |
| 24 | `D2D_NOT_IDLE` | no lane is idle for a level re-trim |
| 25 | `D2D_IDLE_WITHDRAWN` | an idle window ended during a re-trim |
| 26 | `D2D_NOT_CALIBRATED` | a re-trim was asked for without a power-up state |
| 27 | `D2D_NO_ANSWER` | the far die did not acknowledge a request within `answer_timeout` |
| 28 | `D2D_NOT_CLAIMED` | the local window was not granted within `answer_timeout` |

## Options

| Option | Default | Meaning |
| --- | --- | --- |
| `settle` | 2 | word clocks from a start to the first decision |
| `votes_power_up` | 3 | decisions a search step at power-up |
| `votes_retrim` | 7 | decisions a step in a re-trim |
| `decision_timeout` | 16 | `cal_timeout.limit` |
| `step_wait` | 1 | word clocks between two phase steps |
| `coarse_step` | 8 | codes between two points of the coarse sweep |
| `snapshots` | 2 | snapshots to wait for the framing matcher |
| `window` | 12 | word clocks of PRBS after a clear before errors are read; the first snapshot after it holds at least 16 words |
| `poll_interval` | 2 | word clocks between two polls |
| `poll_limit` | 64 | polls added to the longest wait of each step |
| `walk_limit` | 6 | steps a re-trim may walk a flip or an eye edge |
| `votes_confirm` | 3 | unanimous decisions at each confirmation code |
| `separation_limit` | `D2D_SEPARATION_LIMIT` | codes by which the two polarities' flips may lie apart |
| `answer_timeout` | 4,000 | word clocks to wait for the far die's acknowledgement or the local window |
