<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: d2d_regs
  - rtl/registers.rdl
-->

## d2d_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x2C4

<p>APB3 registers of a module of 16 data lanes and its valid lane (lane 16), 32 bits wide, byte addresses. An unmapped address answers with PSLVERR.</p>

|Offset|   Identifier   |            Name           |
|------|----------------|---------------------------|
| 0x000|       id       |          Identity         |
| 0x004|     control    |          Control          |
| 0x008|      phase     |        Phase target       |
| 0x00C|  phase_status  |        Phase status       |
| 0x010|   idle_status  |        Idle status        |
| 0x020|   trim_up[0]   |  Trim codes of four lanes |
| 0x024|   trim_up[1]   |  Trim codes of four lanes |
| 0x028|   trim_up[2]   |  Trim codes of four lanes |
| 0x02C|   trim_up[3]   |  Trim codes of four lanes |
| 0x030|  trim_up_valid |Trim code of the valid lane|
| 0x040|  trim_down[0]  |  Trim codes of four lanes |
| 0x044|  trim_down[1]  |  Trim codes of four lanes |
| 0x048|  trim_down[2]  |  Trim codes of four lanes |
| 0x04C|  trim_down[3]  |  Trim codes of four lanes |
| 0x050| trim_down_valid|Trim code of the valid lane|
| 0x060|  trim_fixed[0] |  Trim codes of four lanes |
| 0x064|  trim_fixed[1] |  Trim codes of four lanes |
| 0x068|  trim_fixed[2] |  Trim codes of four lanes |
| 0x06C|  trim_fixed[3] |  Trim codes of four lanes |
| 0x070|trim_fixed_valid|Trim code of the valid lane|
| 0x080|   cal_control  |    Calibration control    |
| 0x084|    cal_lanes   |     Calibration lanes     |
| 0x088|   cal_timeout  |    Calibration time-out   |
| 0x08C|   cal_status   |     Calibration status    |
| 0x090|  cal_decision  |   Calibration decisions   |
| 0x094|    cal_valid   |     Calibration valid     |
| 0x098|  cal_unanimous |   Calibration unanimity   |
| 0x09C|  check_control |       Check control       |
| 0x0A0| snapshot_status|      Snapshot status      |
| 0x0A4|  error_summary |       Error summary       |
| 0x0A8|   los_summary  |   Loss of signal summary  |
| 0x0AC|  frame_summary |      Framing summary      |
| 0x0B0| active_summary |      Activity summary     |
| 0x0C0|  tx_result[0]  |   Results of eight lanes  |
| 0x0C4|  tx_result[1]  |   Results of eight lanes  |
| 0x0C8|  tx_result[2]  |   Results of eight lanes  |
| 0x0D0|  rx_result[0]  |   Results of eight lanes  |
| 0x0D4|  rx_result[1]  |   Results of eight lanes  |
| 0x0D8|  rx_result[2]  |   Results of eight lanes  |
| 0x100|  link_control  |        Link control       |
| 0x104|   link_status  |        Link status        |
| 0x108|   link_clear   |         Link clear        |
| 0x10C|     request    |        Far request        |
| 0x110| request_status |     Far request status    |
| 0x114| sideband_count |      Sideband counts      |
| 0x118|  valid_status  |     Valid lane status     |
| 0x200| lane_control[0]|        Lane control       |
| 0x204| lane_control[1]|        Lane control       |
| 0x208| lane_control[2]|        Lane control       |
| 0x20C| lane_control[3]|        Lane control       |
| 0x210| lane_control[4]|        Lane control       |
| 0x214| lane_control[5]|        Lane control       |
| 0x218| lane_control[6]|        Lane control       |
| 0x21C| lane_control[7]|        Lane control       |
| 0x220| lane_control[8]|        Lane control       |
| 0x224| lane_control[9]|        Lane control       |
| 0x228|lane_control[10]|        Lane control       |
| 0x22C|lane_control[11]|        Lane control       |
| 0x230|lane_control[12]|        Lane control       |
| 0x234|lane_control[13]|        Lane control       |
| 0x238|lane_control[14]|        Lane control       |
| 0x23C|lane_control[15]|        Lane control       |
| 0x240|lane_control[16]|        Lane control       |
| 0x280| lane_status[0] |        Lane status        |
| 0x284| lane_status[1] |        Lane status        |
| 0x288| lane_status[2] |        Lane status        |
| 0x28C| lane_status[3] |        Lane status        |
| 0x290| lane_status[4] |        Lane status        |
| 0x294| lane_status[5] |        Lane status        |
| 0x298| lane_status[6] |        Lane status        |
| 0x29C| lane_status[7] |        Lane status        |
| 0x2A0| lane_status[8] |        Lane status        |
| 0x2A4| lane_status[9] |        Lane status        |
| 0x2A8| lane_status[10]|        Lane status        |
| 0x2AC| lane_status[11]|        Lane status        |
| 0x2B0| lane_status[12]|        Lane status        |
| 0x2B4| lane_status[13]|        Lane status        |
| 0x2B8| lane_status[14]|        Lane status        |
| 0x2BC| lane_status[15]|        Lane status        |
| 0x2C0| lane_status[16]|        Lane status        |

### id register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 7:0 |   lanes  |   r  | 0x11|  — |
| 11:8|phase_bits|   r  | 0x7 |  — |
|15:12| trim_bits|   r  | 0x5 |  — |
|23:16| revision |   r  | 0x2 |  — |
|  24 |    die   |   r  |  —  |  — |

#### lanes field

<p>Lanes with a driver and a receiver, the valid lane last</p>

#### phase_bits field

<p>Bits of the phase code</p>

#### trim_bits field

<p>Bits of each trim code</p>

#### revision field

<p>Register map revision</p>

#### die field

<p>Die ID from the die_id pin, which breaks ties between a local window and a far request</p>

### control register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

|Bits|  Identifier |Access|Reset|Name|
|----|-------------|------|-----|----|
|  0 |divider_reset|  rw  | 0x1 |  — |

#### divider_reset field

<p>Holds the IQ and demux dividers of every lane in reset (divider_reset)</p>

### phase register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

<p>Delay-line code that the phase output walks to, one LSB a step, only while the far transmitter is out of fabric traffic: a window granted by the far die, or the link announced in reset or training.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|  target  |  rw  | 0x40|  — |
|15:8| step_wait|  rw  | 0x4 |  — |

#### step_wait field

<p>Word clocks between two steps</p>

### phase_status register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |
|  8 |  moving  |   r  |  —  |  — |
|  9 |   held   |   r  |  —  |  — |

#### code field

<p>Code on the phase output</p>

#### moving field

<p>Code differs from the target</p>

#### held field

<p>The far transmitter may carry fabric data, so the code is held</p>

### idle_status register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  tx_idle |   r  |  —  |  — |
|31:16| tx_ready |   r  |  —  |  — |

#### tx_idle field

<p>tx_idle of each data lane, synchronised</p>

#### tx_ready field

<p>tx_ready of each data lane</p>

### trim_up register

- Absolute Address: 0x20
- Base Offset: 0x20
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_up register

- Absolute Address: 0x24
- Base Offset: 0x20
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_up register

- Absolute Address: 0x28
- Base Offset: 0x20
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_up register

- Absolute Address: 0x2C
- Base Offset: 0x20
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_up_valid register

- Absolute Address: 0x30
- Base Offset: 0x30
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 4:0|   lane0  |  rw  | 0x10|  — |

### trim_down register

- Absolute Address: 0x40
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_down register

- Absolute Address: 0x44
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_down register

- Absolute Address: 0x48
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_down register

- Absolute Address: 0x4C
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_down_valid register

- Absolute Address: 0x50
- Base Offset: 0x50
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 4:0|   lane0  |  rw  | 0x10|  — |

### trim_fixed register

- Absolute Address: 0x60
- Base Offset: 0x60
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_fixed register

- Absolute Address: 0x64
- Base Offset: 0x60
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_fixed register

- Absolute Address: 0x68
- Base Offset: 0x60
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_fixed register

- Absolute Address: 0x6C
- Base Offset: 0x60
- Size: 0x4
- Array Dimensions: [4]
- Array Stride: 0x4
- Total Size: 0x10

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   lane0  |  rw  | 0x10|  — |
| 12:8|   lane1  |  rw  | 0x10|  — |
|20:16|   lane2  |  rw  | 0x10|  — |
|28:24|   lane3  |  rw  | 0x10|  — |

### trim_fixed_valid register

- Absolute Address: 0x70
- Base Offset: 0x70
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 4:0|   lane0  |  rw  | 0x10|  — |

### cal_control register

- Absolute Address: 0x80
- Base Offset: 0x80
- Size: 0x4

<p>A start waits settle word clocks, then clocks the comparator of every lane in cal_lanes votes times and keeps the majority.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   start  |  rw  | 0x0 |  — |
|  1 |  select  |  rw  | 0x0 |  — |
|  2 |   swap   |  rw  | 0x0 |  — |
| 7:4|   votes  |  rw  | 0x5 |  — |
|15:8|  settle  |  rw  | 0x8 |  — |

#### start field

<p>Starts one search step</p>

#### select field

<p>Tap: 0 compares level +1 with VDDQ/3, 1 compares level +2 with 2 VDDQ/3 (cal_select)</p>

#### swap field

<p>Comparator inputs swapped (cal_swap)</p>

#### votes field

<p>Decisions a step, odd</p>

#### settle field

<p>Word clocks from the start to the first decision</p>

### cal_lanes register

- Absolute Address: 0x84
- Base Offset: 0x84
- Size: 0x4

|Bits|Identifier|Access| Reset |Name|
|----|----------|------|-------|----|
|16:0|   mask   |  rw  |0x1FFFF|  — |

### cal_timeout register

- Absolute Address: 0x88
- Base Offset: 0x88
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|15:0|   limit  |  rw  | 0x10|  — |

#### limit field

<p>Word clocks to wait for cal_valid after each comparator clock</p>

### cal_status register

- Absolute Address: 0x8C
- Base Offset: 0x8C
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   busy   |   r  |  —  |  — |
|  1 |   done   |   r  |  —  |  — |
|  2 |  timeout |   r  |  —  |  — |
|  3 |   split  |   r  |  —  |  — |

#### busy field

<p>A step is running</p>

#### done field

<p>The last step has ended</p>

#### timeout field

<p>A lane of the last step missed cal_valid within the time-out</p>

#### split field

<p>Lanes of the last step whose votes were not all equal</p>

### cal_decision register

- Absolute Address: 0x90
- Base Offset: 0x90
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0| decision |   r  |  —  |  — |

#### decision field

<p>Majority decision of each lane in the last step</p>

### cal_valid register

- Absolute Address: 0x94
- Base Offset: 0x94
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0|   valid  |   r  |  —  |  — |

#### valid field

<p>Every decision of the lane arrived within the time-out</p>

### cal_unanimous register

- Absolute Address: 0x98
- Base Offset: 0x98
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0| unanimous|   r  |  —  |  — |

#### unanimous field

<p>Every decision of the lane in the last step was the same</p>

### check_control register

- Absolute Address: 0x9C
- Base Offset: 0x9C
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   clear  |  rw  | 0x0 |  — |

#### clear field

<p>Clears the error counts and loss of signal of every lane</p>

### snapshot_status register

- Absolute Address: 0xA0
- Base Offset: 0xA0
- Size: 0x4

<p>Receive-side counts reach pclk through a snapshot taken every 16 word clocks. A snapshot whose handshake gets no answer within 64 word clocks still ends, with the activity bits low.</p>

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
| 7:0|  sequence |   r  |  —  |  — |
|15:8|since_clear|   r  |  —  |  — |

#### sequence field

<p>Snapshots taken, wrapping</p>

#### since_clear field

<p>Snapshots taken since the last clear, saturating at 255</p>

### error_summary register

- Absolute Address: 0xA4
- Base Offset: 0xA4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0|  errors  |   r  |  —  |  — |

#### errors field

<p>Errors counted since the last clear</p>

### los_summary register

- Absolute Address: 0xA8
- Base Offset: 0xA8
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0|    los   |   r  |  —  |  — |

#### los field

<p>Loss of signal (an all-zero word) since the last clear</p>

### frame_summary register

- Absolute Address: 0xAC
- Base Offset: 0xAC
- Size: 0x4

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
|16:0|frame_found|   r  |  —  |  — |

#### frame_found field

<p>Framing word found</p>

### active_summary register

- Absolute Address: 0xB0
- Base Offset: 0xB0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|16:0|  active  |   r  |  —  |  — |

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

### tx_result register

- Absolute Address: 0xC0
- Base Offset: 0xC0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### tx_result register

- Absolute Address: 0xC4
- Base Offset: 0xC0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### tx_result register

- Absolute Address: 0xC8
- Base Offset: 0xC0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### rx_result register

- Absolute Address: 0xD0
- Base Offset: 0xD0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### rx_result register

- Absolute Address: 0xD4
- Base Offset: 0xD0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### rx_result register

- Absolute Address: 0xD8
- Base Offset: 0xD0
- Size: 0x4
- Array Dimensions: [3]
- Array Stride: 0x4
- Total Size: 0xC

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed or trained, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word, 7 comparator faulty.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 3:0 |   lane0  |  rw  | 0x0 |  — |
| 7:4 |   lane1  |  rw  | 0x0 |  — |
| 11:8|   lane2  |  rw  | 0x0 |  — |
|15:12|   lane3  |  rw  | 0x0 |  — |
|19:16|   lane4  |  rw  | 0x0 |  — |
|23:20|   lane5  |  rw  | 0x0 |  — |
|27:24|   lane6  |  rw  | 0x0 |  — |
|31:28|   lane7  |  rw  | 0x0 |  — |

### link_control register

- Absolute Address: 0x100
- Base Offset: 0x100
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   state  |  rw  | 0x0 |  — |
|  4 |   claim  |  rw  | 0x0 |  — |

#### state field

<p>Link state announced on the sideband: 0 in reset, 1 training, 2 trained, 3 aligned</p>

#### claim field

<p>Asks for a local window on this die's transmitter, which no far request may enter</p>

### link_status register

- Absolute Address: 0x104
- Base Offset: 0x104
- Size: 0x4

| Bits| Identifier |Access|Reset|Name|
|-----|------------|------|-----|----|
| 1:0 |  far_state |   r  |  —  |  — |
|  2  |  far_alive |   r  |  —  |  — |
| 5:4 |  announced |   r  |  —  |  — |
|  8  |   claimed  |   r  |  —  |  — |
|  9  |    lease   |   r  |  —  |  — |
|11:10|lease_source|   r  |  —  |  — |
|  12 |   rx_lost  |   r  |  —  |  — |
|  13 | far_restart|   r  |  —  |  — |

#### far_state field

<p>Link state last heard from the far die</p>

#### far_alive field

<p>A good sideband message arrived within the silence limit</p>

#### announced field

<p>Link state announced, after the logic's own overrides</p>

#### claimed field

<p>The local window is granted</p>

#### lease field

<p>A far request holds this die's transmitter (a lease)</p>

#### lease_source field

<p>Source of the lease: 1 PRBS7, 2 framing word, 3 held level</p>

#### rx_lost field

<p>The receive clock stopped while the link was aligned, sticky</p>

#### far_restart field

<p>The far die went silent or restarted, sticky</p>

### link_clear register

- Absolute Address: 0x108
- Base Offset: 0x108
- Size: 0x4

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
| 12 |  rx_lost  |  rw  | 0x0 |  — |
| 13 |far_restart|  rw  | 0x0 |  — |

#### rx_lost field

<p>Clears rx_lost</p>

#### far_restart field

<p>Clears far_restart</p>

### request register

- Absolute Address: 0x10C
- Base Offset: 0x10C
- Size: 0x4

<p>A write with send set asks the far die's transmitter for a source. The request is repeated until acknowledged and then renewed, so the far die ends the window when renewals stop; source 0 (resume) ends it at once.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|  source  |  rw  | 0x0 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|  8 |   send   |  rw  | 0x0 |  — |

#### source field

<p>Source asked for: 0 fabric words (resume), 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level to hold with source 3</p>

#### send field

<p>Sends the request with the next sequence number</p>

### request_status register

- Absolute Address: 0x110
- Base Offset: 0x110
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0| sequence |   r  |  —  |  — |
|  4 |   acked  |   r  |  —  |  — |
|  5 |  window  |   r  |  —  |  — |

#### sequence field

<p>Sequence number of the present request</p>

#### acked field

<p>The present request is acknowledged</p>

#### window field

<p>A window on the far transmitter is granted and not resumed, so rx_valid is held low</p>

### sideband_count register

- Absolute Address: 0x114
- Base Offset: 0x114
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 7:0 | received |   r  |  —  |  — |
| 15:8|  dropped |   r  |  —  |  — |
|23:16|   sent   |   r  |  —  |  — |

#### received field

<p>Good messages received, wrapping</p>

#### dropped field

<p>Messages dropped for a bad CRC or a broken frame, wrapping</p>

#### sent field

<p>Messages sent, wrapping</p>

### valid_status register

- Absolute Address: 0x118
- Base Offset: 0x118
- Size: 0x4

|Bits|  Identifier  |Access|Reset|Name|
|----|--------------|------|-----|----|
|15:0|check_failures|   r  |  —  |  — |

#### check_failures field

<p>Valid-lane words that failed their check, since the last check clear, saturating</p>

### lane_control register

- Absolute Address: 0x200
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x204
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x208
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x20C
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x210
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x214
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x218
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x21C
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x220
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x224
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x228
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x22C
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x230
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x234
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x238
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x23C
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_control register

- Absolute Address: 0x240
- Base Offset: 0x200
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 1:0|   mode   |  rw  | 0x3 |  — |
| 3:2|hold_level|  rw  | 0x0 |  — |
|11:8| rotation |  rw  | 0x0 |  — |
| 12 |   check  |  rw  | 0x0 |  — |
| 13 |  deliver |  rw  | 0x0 |  — |

#### mode field

<p>Transmit source: 0 fabric words, 1 PRBS7, 2 framing word, 3 held level</p>

#### hold_level field

<p>Level held in mode 3</p>

#### rotation field

<p>Receive word boundary, in symbols</p>

#### check field

<p>PRBS checker on</p>

#### deliver field

<p>Words of this lane may be delivered to the fabric (rx_valid), as the valid lane marks them</p>

### lane_status register

- Absolute Address: 0x280
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x284
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x288
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x28C
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x290
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x294
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x298
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x29C
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2A0
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2A4
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2A8
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2AC
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2B0
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2B4
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2B8
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2BC
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>

### lane_status register

- Absolute Address: 0x2C0
- Base Offset: 0x280
- Size: 0x4
- Array Dimensions: [17]
- Array Stride: 0x4
- Total Size: 0x44

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 15:0|    errors    |   r  |  —  |  — |
|19:16|frame_rotation|   r  |  —  |  — |
|  20 |  frame_found |   r  |  —  |  — |
|  21 |      los     |   r  |  —  |  — |
|  22 |    active    |   r  |  —  |  — |
|  23 |    locked    |   r  |  —  |  — |

#### errors field

<p>PRBS errors since the last clear, saturating</p>

#### frame_rotation field

<p>Rotation at which the framing word was last found</p>

#### frame_found field

<p>Framing word found</p>

#### los field

<p>Loss of signal since the last clear</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

#### locked field

<p>Checker seeded from the stream</p>
