<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: d2d_regs
  - rtl/registers.rdl
-->

## d2d_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x180

<p>APB3 registers of the 16-lane data slice, 32 bits wide, byte addresses. An unmapped address answers with PSLVERR.</p>

|Offset|   Identifier   |          Name          |
|------|----------------|------------------------|
| 0x000|       id       |        Identity        |
| 0x004|     control    |         Control        |
| 0x008|      phase     |      Phase target      |
| 0x00C|  phase_status  |      Phase status      |
| 0x010|   idle_status  |       Idle status      |
| 0x020|   trim_up[0]   |Trim codes of four lanes|
| 0x024|   trim_up[1]   |Trim codes of four lanes|
| 0x028|   trim_up[2]   |Trim codes of four lanes|
| 0x02C|   trim_up[3]   |Trim codes of four lanes|
| 0x030|  trim_down[0]  |Trim codes of four lanes|
| 0x034|  trim_down[1]  |Trim codes of four lanes|
| 0x038|  trim_down[2]  |Trim codes of four lanes|
| 0x03C|  trim_down[3]  |Trim codes of four lanes|
| 0x040|  trim_fixed[0] |Trim codes of four lanes|
| 0x044|  trim_fixed[1] |Trim codes of four lanes|
| 0x048|  trim_fixed[2] |Trim codes of four lanes|
| 0x04C|  trim_fixed[3] |Trim codes of four lanes|
| 0x060|   cal_control  |   Calibration control  |
| 0x064|    cal_lanes   |    Calibration lanes   |
| 0x068|   cal_timeout  |  Calibration time-out  |
| 0x06C|   cal_status   |   Calibration status   |
| 0x070|   cal_summary  |   Calibration summary  |
| 0x078|  check_control |      Check control     |
| 0x07C| snapshot_status|     Snapshot status    |
| 0x080|  error_summary |      Error summary     |
| 0x084|   rx_summary   |     Receive summary    |
| 0x090|  cal_result[0] |   Calibration result   |
| 0x094|  cal_result[1] |   Calibration result   |
| 0x100| lane_control[0]|      Lane control      |
| 0x104| lane_control[1]|      Lane control      |
| 0x108| lane_control[2]|      Lane control      |
| 0x10C| lane_control[3]|      Lane control      |
| 0x110| lane_control[4]|      Lane control      |
| 0x114| lane_control[5]|      Lane control      |
| 0x118| lane_control[6]|      Lane control      |
| 0x11C| lane_control[7]|      Lane control      |
| 0x120| lane_control[8]|      Lane control      |
| 0x124| lane_control[9]|      Lane control      |
| 0x128|lane_control[10]|      Lane control      |
| 0x12C|lane_control[11]|      Lane control      |
| 0x130|lane_control[12]|      Lane control      |
| 0x134|lane_control[13]|      Lane control      |
| 0x138|lane_control[14]|      Lane control      |
| 0x13C|lane_control[15]|      Lane control      |
| 0x140| lane_status[0] |       Lane status      |
| 0x144| lane_status[1] |       Lane status      |
| 0x148| lane_status[2] |       Lane status      |
| 0x14C| lane_status[3] |       Lane status      |
| 0x150| lane_status[4] |       Lane status      |
| 0x154| lane_status[5] |       Lane status      |
| 0x158| lane_status[6] |       Lane status      |
| 0x15C| lane_status[7] |       Lane status      |
| 0x160| lane_status[8] |       Lane status      |
| 0x164| lane_status[9] |       Lane status      |
| 0x168| lane_status[10]|       Lane status      |
| 0x16C| lane_status[11]|       Lane status      |
| 0x170| lane_status[12]|       Lane status      |
| 0x174| lane_status[13]|       Lane status      |
| 0x178| lane_status[14]|       Lane status      |
| 0x17C| lane_status[15]|       Lane status      |

### id register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 7:0 |   lanes  |   r  | 0x10|  — |
| 11:8|phase_bits|   r  | 0x7 |  — |
|15:12| trim_bits|   r  | 0x5 |  — |
|23:16| revision |   r  | 0x1 |  — |

#### lanes field

<p>Lanes in the module</p>

#### phase_bits field

<p>Bits of the phase code</p>

#### trim_bits field

<p>Bits of each trim code</p>

#### revision field

<p>Register map revision</p>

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

<p>Delay-line code that the phase output walks to, one LSB a step, only while every lane is quiet (tx_idle asserted or tx_ready low).</p>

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

<p>A lane carries fabric data, so the code is held</p>

### idle_status register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  tx_idle |   r  |  —  |  — |
|31:16| tx_ready |   r  |  —  |  — |

#### tx_idle field

<p>tx_idle of each lane, synchronised</p>

#### tx_ready field

<p>tx_ready of each lane</p>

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

### trim_down register

- Absolute Address: 0x30
- Base Offset: 0x30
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

- Absolute Address: 0x34
- Base Offset: 0x30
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

- Absolute Address: 0x38
- Base Offset: 0x30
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

- Absolute Address: 0x3C
- Base Offset: 0x30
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

### trim_fixed register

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

### trim_fixed register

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

### trim_fixed register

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

### cal_control register

- Absolute Address: 0x60
- Base Offset: 0x60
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

- Absolute Address: 0x64
- Base Offset: 0x64
- Size: 0x4

|Bits|Identifier|Access| Reset|Name|
|----|----------|------|------|----|
|15:0|   mask   |  rw  |0xFFFF|  — |

### cal_timeout register

- Absolute Address: 0x68
- Base Offset: 0x68
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|15:0|   limit  |  rw  | 0x10|  — |

#### limit field

<p>Word clocks to wait for cal_valid after each comparator clock</p>

### cal_status register

- Absolute Address: 0x6C
- Base Offset: 0x6C
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   busy   |   r  |  —  |  — |
|  1 |   done   |   r  |  —  |  — |
|  2 |  timeout |   r  |  —  |  — |

#### busy field

<p>A step is running</p>

#### done field

<p>The last step has ended</p>

#### timeout field

<p>A lane of the last step missed cal_valid within the time-out</p>

### cal_summary register

- Absolute Address: 0x70
- Base Offset: 0x70
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0| decision |   r  |  —  |  — |
|31:16|   valid  |   r  |  —  |  — |

#### decision field

<p>Majority decision of each lane in the last step</p>

#### valid field

<p>Every decision of the lane arrived within the time-out</p>

### check_control register

- Absolute Address: 0x78
- Base Offset: 0x78
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   clear  |  rw  | 0x0 |  — |

#### clear field

<p>Clears the error counts and loss of signal of every lane</p>

### snapshot_status register

- Absolute Address: 0x7C
- Base Offset: 0x7C
- Size: 0x4

<p>Receive-side counts reach pclk through a snapshot taken every 32 word clocks. A snapshot whose handshake gets no answer within 64 word clocks still ends, with the activity bits low.</p>

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
| 7:0|  sequence |   r  |  —  |  — |
|15:8|since_clear|   r  |  —  |  — |

#### sequence field

<p>Snapshots taken, wrapping</p>

#### since_clear field

<p>Snapshots taken since the last clear, saturating at 255</p>

### error_summary register

- Absolute Address: 0x80
- Base Offset: 0x80
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  errors  |   r  |  —  |  — |
|31:16|    los   |   r  |  —  |  — |

#### errors field

<p>Errors counted since the last clear</p>

#### los field

<p>Loss of signal (an all-zero word) since the last clear</p>

### rx_summary register

- Absolute Address: 0x84
- Base Offset: 0x84
- Size: 0x4

| Bits| Identifier|Access|Reset|Name|
|-----|-----------|------|-----|----|
| 15:0|frame_found|   r  |  —  |  — |
|31:16|   active  |   r  |  —  |  — |

#### frame_found field

<p>Framing word found</p>

#### active field

<p>rx_ck250 ran during the last snapshot period</p>

### cal_result register

- Absolute Address: 0x90
- Base Offset: 0x90
- Size: 0x4
- Array Dimensions: [2]
- Array Stride: 0x4
- Total Size: 0x8

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word.</p>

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

### cal_result register

- Absolute Address: 0x94
- Base Offset: 0x90
- Size: 0x4
- Array Dimensions: [2]
- Array Stride: 0x4
- Total Size: 0x8

<p>Written by the calibration library, four bits a lane: 0 not run, 1 trimmed, 2 level out of trim range, 3 comparator stuck, 4 no decision, 5 no eye found, 6 no framing word.</p>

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

### lane_control register

- Absolute Address: 0x100
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x104
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x108
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x10C
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x110
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x114
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x118
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x11C
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x120
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x124
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x128
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x12C
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x130
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x134
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x138
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_control register

- Absolute Address: 0x13C
- Base Offset: 0x100
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

<p>rx_valid on, words delivered to the fabric</p>

### lane_status register

- Absolute Address: 0x140
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x144
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x148
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x14C
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x150
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x154
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x158
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x15C
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x160
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x164
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x168
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x16C
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x170
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x174
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x178
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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

- Absolute Address: 0x17C
- Base Offset: 0x140
- Size: 0x4
- Array Dimensions: [16]
- Array Stride: 0x4
- Total Size: 0x40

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
