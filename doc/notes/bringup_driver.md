# Bring-up driver

## 1. Design

The bring-up code in sw/ drives the control logic through its register block. One source builds for the chip's processor and for the Verilator model. The register layer cutlo_regs.h holds the register map and two access paths. With CUTLO_MODEL defined, each access is a call into the model's bus master and takes one logic cycle. Otherwise it is a volatile byte access at CUTLO_BASE + address × CUTLO_STRIDE, and the SoC's build must define both, since the header gives them no default.

Every time-out is a count of STATUS polls, never a wall time. One poll takes at least one logic cycle (20.4 ns at a 98.2 MHz reference), so a time-out in silicon is never shorter than in the model.

## 2. Interface

The table below lists the driver's calls (cutlo_drv.h).

| Call | Action | Results |
|---|---|---|
| cutlo_probe() | Reads ID and compares it with 0x4C | OK, ERR_ID |
| cutlo_set_pump(code) | Writes ICP (0 to 3 for 50 to 200 uA) and reads it back | OK, ERR_ARGUMENT, ERR_READBACK |
| cutlo_enable(auto_relock, timeout) | Clears en if it is set, writes en with auto_relock, then waits for the sequence | OK, ERR_ARGUMENT, ERR_NO_START, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| cutlo_calibrate(timeout) | Writes cal_start on an enabled block, then waits as enable does | OK, ERR_ARGUMENT, ERR_NOT_ENABLED, ERR_NO_START, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| cutlo_wait_lock(timeout) | Polls STATUS until lock | OK, ERR_ARGUMENT, ERR_NOT_ENABLED, ERR_RANGE, ERR_AMPLITUDE, ERR_TIMEOUT |
| cutlo_disable() | Writes CTRL to 0 | none |
| cutlo_read_state(state) | Reads STATUS, BANK, TAIL, ICP and COUNT (signed) | none |
| cutlo_polls() | Polls taken by the last wait | count |
| cutlo_result_name(result) | Name of a result | string |

A wait after enable or calibration first needs busy to be seen set within CUTLO_START_POLLS (16) polls, because the read just after the write can still show the old state. It then polls until busy falls and returns ERR_RANGE if out_of_range is set, either then or while busy, and otherwise ERR_AMPLITUDE if amp_error is set in the status that ended the wait. amp_error keeps the previous sequence's value until the first calibration of the new one starts, so a flag seen while busy is no answer. cutlo_wait_lock returns ERR_AMPLITUDE when it sees lock with amp_error, and ERR_RANGE takes precedence there too. The control logic holds busy from the enable write until lock or a stop, so cutlo_enable returns at lock and cutlo_wait_lock then returns after one poll.

The results are listed below with their values.

| Result | Value | Meaning |
|---|---|---|
| CUTLO_OK | 0 | Done |
| CUTLO_ERR_ID | -1 | ID is not 0x4C |
| CUTLO_ERR_ARGUMENT | -2 | Pump code above 3, or a time-out of 0 |
| CUTLO_ERR_NOT_ENABLED | -3 | Calibration asked of a block with en clear |
| CUTLO_ERR_NO_START | -4 | busy never rose after the write |
| CUTLO_ERR_RANGE | -5 | out_of_range is set (search off target or four failed restarts) |
| CUTLO_ERR_TIMEOUT | -6 | The poll count ran out |
| CUTLO_ERR_READBACK | -7 | ICP did not read back as written |
| CUTLO_ERR_AMPLITUDE | -8 | The sequence ended in lock with amp_error set: a calibration ended at code 63 reading low or at code 0 reading high |

## 3. Start-up sequence

The bring-up program (cutlo_bringup(0) in cutlo_bringup.c, called by cutlo_main.c on the chip) makes the calls below in order and prints each result with its poll count, then the final state.

| Step | Call | Poll limit |
|---|---|---|
| 1 | cutlo_probe() | none |
| 2 | cutlo_set_pump(1), the 100 uA reset value | none |
| 3 | cutlo_enable(1, CUTLO_CALIBRATE_POLLS) | 8192 |
| 4 | cutlo_wait_lock(CUTLO_LOCK_POLLS) | 8192 |
| 5 | cutlo_read_state() | none |
| 6 | on ERR_AMPLITUDE, a line with the tail code and whether the swing stayed below or above the threshold | none |

The enable write starts the logic's own order: bias, pump in hold, oscillator at bank code 16 with its first amplitude calibration, dividers, bank search, second calibration and release of the hold. The limit of 8192 polls (at least 167 us) covers the first sequence and acquisition (20.54 us in the model at tt, design note: Bring-up on the kept fit) and the four failed restarts that end in out_of_range, which the logic bench's near miss at code 0 flags 148.7 us after the enable write (commit 2d53e66). A later recalibration is cutlo_calibrate followed by cutlo_wait_lock, and cutlo_bringup(1) adds these two steps after the first lock.

## 4. Build

The code is C11 and builds with gcc and `-std=c11 -O2 -Wall -Wextra -Werror`, with no target-specific tuning flags. The chip build adds `-DCUTLO_BASE=... -DCUTLO_STRIDE=...` from the SoC's memory map. `make sw` compiles the chip build as a check only, with the block at 0x10000 and a stride of 1, because gcc refuses volatile accesses in the first page. The model build adds `-fPIC -DCUTLO_MODEL` and the bus master model/cosim/cutlo_bus.c.

tests/cutlo_drv_test.c runs every call against a scripted register block and checks each result and poll count. It is compiled and run by tests/coldstart.test.
