# Calibration library

The library trims the driver levels, trains the module's phase code, aligns the word boundary and refreshes all three in idle windows. It reaches the logic through its registers alone, by one bus interface, so the same code runs in the cocotb bench and in any Python tool through ctypes. `make -C calibration` builds `build/libd2dcal.so` with gcc, and `make -C calibration regs` regenerates `d2d_regs.h` from the register map.

## Bus

The caller fills `struct d2d_bus` with three functions and a context pointer.

| Member | Does |
| --- | --- |
| `read(context, address, &value)` | one APB read, returns nonzero on PSLVERR |
| `write(context, address, value)` | one APB write, returns nonzero on PSLVERR |
| `wait(context, word_clocks)` | lets that many word clocks pass |

Addresses and fields come from `d2d_regs.h` (`offsetof(d2d_regs_t, field)` and the `_bm`/`_bp` macros). Every poll is bounded by `poll_limit` polls plus the longest time the awaited step can take, so a dead block ends in a status code, never in a hang.

## Functions

Each function takes the bus, a `struct d2d_options` (from `d2d_default_options`) and a `struct d2d_state` that the caller keeps from the power-up to the re-trims.

| Function | Does |
| --- | --- |
| `d2d_power_up` | releases `divider_reset`, then runs the three steps below on all 16 lanes |
| `d2d_search_levels` | searches `trim_down` (level +1 held, tap VDDQ/3) and `trim_up` (level +2, tap 2 VDDQ/3) |
| `d2d_train_phase` | coarse then fine phase sweep on the PRBS checker, code at the centre of the common eye |
| `d2d_align` | framing word, `frame_rotation` to `rotation`, PRBS check, data path restored |
| `d2d_retrim_levels` | walks both trims of the lanes with `tx_idle` from their present flips |
| `d2d_retrim_phase` | finds both eye edges around the present code while every lane is quiet, re-centres, realigns |

## Level search

The engine clocks the comparator of every lane at once, so each search step costs one engine run for 16 lanes. For each trim and each polarity of the comparator the library tests the rail codes 0 and 31 first, then searches between them for the first code past the flip. The code written is the midpoint of the two polarities' flips, which cancels the comparator's offset.

A lane fails when either polarity shows no flip between the rails (level out of trim range, even when the other polarity flips), when both show none and give the same output at every code (comparator stuck), or when a decision does not arrive (summary valid low). A failed lane keeps the codes it had, holds level 0 and stays out of the phase choice.

A re-trim runs while the neighbours may carry data, whose crosstalk spreads single decisions over several codes. It therefore takes a majority of `votes_retrim` decisions a step, walks each flip from where the last search left it, and moves the code through a filtered estimate. The estimate goes a quarter of the way to each new midpoint unless the two lie three codes or more apart, and the code follows it with 3/4 of a code of hysteresis. A lane whose `tx_idle` falls gets its previous codes and data path back at the next step boundary.

## Phase

Training sweeps the phase code in steps of `coarse_step` with every working lane sending PRBS7 to its own checker. A point passes for the module when every working lane shows no error, no loss of signal and an active receive clock. Only a run of passing points with a failing point on both sides counts as an eye, and the widest one is refined at both edges by bisection. The code is the centre of the two edges. The phase re-trim probes each edge and walks it by at most `walk_limit` codes, and looks for the framing word again after a move.

## Status codes

A function returns the first failed lane's `cal_result` value, or a module failure. Every lane's result is written to `cal_result`.

| Code | Name | Meaning |
| --- | --- | --- |
| 0 | `D2D_OK` | every lane calibrated |
| 2 | `D2D_OUT_OF_RANGE` | a level lies beyond the trim range |
| 3 | `D2D_STUCK` | a comparator gives one output at every code and polarity |
| 4 | `D2D_NO_DECISION` | a comparator did not answer within `cal_timeout` |
| 5 | `D2D_NO_EYE` | a lane passed no eye with both edges seen, or failed the final check |
| 6 | `D2D_NO_FRAME` | no framing word was found |
| 16 | `D2D_BAD_ARGUMENT` | missing bus function, options or state, or a zero option |
| 17 | `D2D_BUS_ERROR` | a bus access answered with an error |
| 18 | `D2D_BAD_IDENTITY` | the identity register gives another lane count or code width |
| 19 | `D2D_ENGINE_TIMEOUT` | the calibration engine did not finish |
| 20 | `D2D_PHASE_TIMEOUT` | the phase code did not reach its target |
| 21 | `D2D_SNAPSHOT_TIMEOUT` | no snapshot arrived after a clear although the receive clock runs |
| 22 | `D2D_RX_CLOCK_STOPPED` | snapshots end with the activity bits low |
| 23 | `D2D_NO_COMMON_EYE` | the working lanes share no eye |
| 24 | `D2D_NOT_IDLE` | no lane is idle for a level re-trim, or a lane is live for a phase re-trim |
| 25 | `D2D_IDLE_WITHDRAWN` | an idle window ended during a re-trim |
| 26 | `D2D_NOT_CALIBRATED` | a re-trim was asked for without a power-up state |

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
| `window` | 24 | word clocks of PRBS after a clear before errors are read |
| `poll_interval` | 2 | word clocks between two polls |
| `poll_limit` | 64 | polls added to the longest wait of each step |
| `walk_limit` | 6 | steps a re-trim may walk a flip or an eye edge |
