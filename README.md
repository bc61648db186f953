# Coop

Coop is a 256-bit dual-port gain-cell eDRAM macro in SKY130, organised as 16 words of 16 bits, for the packet buffer of a low-power 2.4 GHz radio. Each bit is a 3T gain cell whose write port is a full NMOS plus PMOS transmission gate, so full levels are written from the single 1.4 to 1.8 V supply and no wordline is boosted or negative. A refresh controller in SystemVerilog walks the rows and yields to both ports. The circuits are hand-written SPICE on the kit's devices, the controller is cosimulated in ngspice through d_cosim and Icarus, and the measurement code is Python.

## Block diagram

```
             write port          read port          refresh_enable, _track, _interval
                 |                   |                        |
         +-------v-------------------v------------------------v--------+
clk ---->|  coop_ctrl (SystemVerilog, sky130_fd_sc_hd)                  |--> read_data[15:0]
reset_n->|  port registers, arbitration, refresh walker, clock gates    |--> busy
         +--+------------+------------+-------------+--------------^----+
   write_row[17:0]  read_row[17:0]  wbl_data[15:0]  read_go   sense_data[15:0]
            |  (each through a 0.3 ns delay and a sky130_fd_sc_hd__buf_2)  |
      +-----v----+ +-----v----+  +----v-----------------------------+----+
      | wwl_drv  | | rwl_drv  |  |  16 columns (cells/column.spice):     |
      | x18 rows | | x18 rows |  |   wbl_driver -> WBL                   |
      | WWL,WWLB | | RWL      |  |   16 x bitcell (TG write, nfet read)  |
      |          | |          |  |   monitor on rows 16 and 17           |
      +-----+----+ +-----+----+  |   precharge (PMOS) -> RBL             |
            +------------+------>|   sense_amp: sampled reference,       |
                                 |   StrongARM, SR latch                 |
                                 +--------------^------------------------+
           read_go --> sense_timer + replica ---+ pre, SAE
                       vref (input through 10 kOhm, vref_decap on the bus)
```

## Results

Every analog figure below comes from ngspice. "Drawn" means the extracted netlist of the drawn layout (capacitance only): the whole core in the whole-macro benches, and the drawn column, monitor, replica, timer, drivers and decap wherever a bench places them alone. In the macro's benches the read-wordline driver and the core have each transistor's fingers merged into one instance (`layout/merge_fingers.py`, `doc/notes/merged_fingers.rst`); their own configurations sign off on Magic's netlists as they are. "Model" is the Python model (`doc/model.rst`) fitted to simulations of eight drawn columns. "CI run" is `.ci/run` on a clean clone of commit 84932c6 on 2026-12-25, with every block of the core drawn. Its `signoff run` ended SIGNOFF PASS on the core's, the tracking mode's and each drawn leaf's configuration, SIGNOFF FAIL on the column's, whose planted missing contact stopped in the build of the merged core's netlist (`make merged` now stands apart from `make layout`, and `signoff run signoff/column.toml` alone then gave SIGNOFF PASS with both faults caught), and SIGNOFF OPEN on the macro's, where every specification row was met and only the open items that `signoff/pending` lists were not. The datasheet (`doc/datasheet.rst`) has the margins, the curves and the details.

| Row | Limit | Figure | Corners and samples | Source | Run |
|---|---|---|---|---|---|
| Checkerboard and inverse at typical, errors | 0 | 0 | tt | drawn core | CI run |
| Checkerboard and inverse, errors | 0 | 0 | all five corners | drawn core | CI run |
| Checkerboard at 1.3 V (stretch), errors | 0 | 0 | all five corners at 1.3 V | drawn core | CI run |
| Worst retention | at least 10 us | 178.5 us | ff_hot at 1.4 and 1.8 V, 40 samples each | drawn | CI run |
| Worst retention (stretch) | at least 40 us | 178.5 us | as above | drawn | CI run |
| Median retention | at least 200 us | 2540 us | tt, nominal column | drawn | CI run |
| Read access | at most 10 ns | 2.32 ns | ss_cold | drawn core | CI run |
| Write time | at most 5 ns | 1.49 ns | ss_cold | drawn core | CI run |
| Write time of the column alone | at most 5 ns | 0.85 ns | worst of tt, ss_cold, ff_hot | drawn | CI run, column configuration |
| Sense offset sigma | at most 15 mV | 8.75 mV | tt, 40 samples | schematic amplifiers, drawn bitline load | CI run |
| Retention power, worst data (all ones) | at most 50 uW | 45.2 uW | tt, refresh every 5 us | drawn core | CI run |
| Bit-failure probability | at most 1e-6 | 8.9e-61 | ff_hot, 1.4 V, 5 us refresh, 2 samples | model | CI run |
| Model against transistors, median | at most 25% | 13.0% | tt, 2 samples, 128 cells of another draw than the fit | model and drawn | CI run |
| Controller bench failures | 0 | 0 | cocotb on the RTL, bursts to the rules' longest, resets between bursts | RTL | CI run |
| Unknown outputs in and after reset | 0 | 0 | RTL and the flow's routed netlist | Icarus | CI run |
| Worst slack, slow library corner | at least 0 ns | 0.191 ns | ss_n40C_1v40, 5% derate | routed controller | CI run |
| Worst slack, fast library corner | at least 0 ns | 0.191 ns | ff_n40C_1v95, 5% derate | routed controller | CI run |
| Routing, antenna, max slew, capacitance and fanout violations | 0 | 0 | both library corners | routed controller | CI run |

The macro's own rows hold what the design review asked for: the storage nodes stay between -0.176 and 1.863 V over the pattern at every corner (node_low, node_high), every read fires SAE once (one_sae_per_read, one_sae_per_read_power), the drawn replica's bitline is 1.93 to 2.10 times the drawn RBL (replica_ratio) and the drawn amplifier's mean offset is -5.1 to +5.9 mV (column_mean_offset), all met in the CI run. The tracking mode's rows were met there too, on the drawn monitor: rho 10.23 to 12.03, WBL load 1.45, track_ratio 1.82 over 40 samples at each supply at ff_hot, the tracking bench with no failure, 0.301 uW in standby, 5.61 times below the static interval, and the monitor nodes between -0.26 and 1.88 V. Retention power depends on the data held, because every 1 in a column that reads a 1 feeds its bitline until the read is released: at tt the macro draws 45.2 uW holding all ones, the worst data and the one the row is judged on, 42.4 uW holding the checkerboard and 32.9 uW holding all zeros (`signoff sim` of retention_power at tt with `--at held_data=1`, `2` and `0`, commit b97bc08).

The retention figure is the worse of two states for every cell, each timed to that cell's own decision level: a 0 held with WBL at vdd (the standby level) and a 1 held with WBL at ground (the worst write traffic). Each level is found with the other fifteen cells of the read row loading RWL as capacitance, as they do holding 0. Cells that hold 1 lift RWL and raise a 1's level, so a cell in a word of 1s holds for less than these figures. The 1 is the weaker state in every run, and no 0 reached its level within the 4 ms hold. These decks keep ngspice's default gmin, which pulls a held node towards mid-supply (`signoff/pending`, retention_gmin).

Eight faults are planted under `tests/faults` and rerun by `signoff run`. Caught: a missing WBL contact in the gain cell's drawing and a long WBL-driver pull-up (both by LVS in the column's configuration), the refresh walker's pointer advancing on its request instead of its grant and a tracking check that never trips (both by the logic bench), the WWL pull-up's source left open in the drawn driver and its schematic (write_time), and the WWLB pull-up's gate on the wrong net in the drawn driver and its schematic (bit_failure, where every cell runs away and the model gives a bit-failure probability of 1). Not caught, and listed in `signoff/pending`: the same two write-driver errors planted in the schematic alone, which the macro no longer simulates now that the driver is drawn (the driver's LVS refuses them); under the first, the write-time run now stops because signoff refuses the core's merged netlist against the patched schematic.

CI took 6872 s on 8 cores and 733.2 CPU minutes (user 43614 s, system 376 s), of which the macro's configuration took 6807 s while the others ran one job at a time beside it. That is still far over the 200 CPU minutes that let it land on a 2-core machine, and `signoff/pending` lists it (ci_time). The project's CI stopped at its limit of 7200 s on commit 4754b54, so the macro's benches now simulate the read driver and the core with each transistor's fingers merged into one instance, the tracking bench runs in a configuration of its own beside the macro's, and `.ci/run` no longer waits for the macro's run before the others (`doc/notes/merged_fingers.rst`). A merged netlist halves the cost of a retention search step on its own (28.9 s against 57.0 s), but with nine jobs on the machine each run took longer than on the day of the CI run of bebce09 (8299 s, 747.8 CPU minutes): the core's own checkerboard, on Magic's netlist in both runs, took 27.1 minutes beside the macro's against 15.5 minutes after it. `.ci/run` prints the minutes of each bench from the run folders (`.ci/bench_times.py`: the time from each run's start to its last written file, one thread a run, which is its CPU time while signoff runs no more jobs than there are cores; the flow's router uses two threads, so its CPU time is higher than its minutes). In the CI run:

| Configuration and bench | Runs | Minutes | Run of bebce09 |
|---|---|---|---|
| coop: retention (rows retention_worst, retention_worst_stretch, retention_median, track_ratio) | 81 | 327.6 | 368.2 |
| coop: pattern (five corners, at their own supply and at 1.3 V) | 10 | 186.2 | 166.4 |
| coop: model_check | 2 | 62.0 | 57.3 |
| coop: model (rows bit_failure, track_bfp) | 2 | 37.4 | 31.9 |
| tracking: the whole macro in tracking mode (in coop before) | 1 | 28.5 | cut at its 20-minute limit |
| coop: retention_power | 1 | 23.0 | 20.1 |
| core: checkerboard at tt on the extracted core | 1 | 27.1 | 15.5 |
| coop: sense_offset | 40 | 23.2 | 15.4 |
| coop: logic, flow | 2 | 19.9 | 14.8 |
| coop: the six planted faults | 23 | 50.5 | 55.6 |
| coop: monitor_char, column_offset, read_access, write_time, bitline_char and the cells | 23 | 9.2 | 7.2 |
| column and leaves (monitor, wwl_driver, monitor_wwl_driver, rwl_driver, sense_timer, vref_decap): DRC, LVS, extraction, benches and the column's faults | 55 | 15.7 | 3.4 |

## Ports

| Pin | Dir | Width | Function |
|---|---|---|---|
| vdd, vss | supply | | analog supply of array and periphery, 1.4 to 1.8 V |
| vccd, vssd | supply | | controller cells, same voltage as vdd |
| clk | in | 1 | 50 MHz, 45 to 55% duty cycle |
| reset_n | in | 1 | asynchronous assert, synchronous release; hold it low over at least one rising edge, because the WBL data register clears only on the clock |
| vref | analog in | 1 | sense reference, vdd - 0.30 V at every corner (`benches/vref.spice`) |
| write_enable, write_address, write_data | in | 1, 4, 16 | set up before and held 0.5 ns after the rising edge |
| read_enable, read_address | in | 1, 4 | as the write port |
| read_data | out | 16 | valid after the rising edge that follows the read, held until the next host read |
| busy | out | 1 | high from the refresh read of a row until its write back ends, and in tracking mode while a check, a monitor rewrite or a sweep row is in flight |
| refresh_enable | static in | 1 | refresh runs while high |
| refresh_interval | static in | 16 | clock cycles in which every row is refreshed once; values under 32 act as 32 |
| refresh_track | static in | 1 | with refresh_enable, the retention tracking mode: refresh_interval becomes the check period of the monitors |

## Operation

Every access takes one clock cycle, and the analog core acts in the high half of the clock. A write drives the write bitlines with the word at the rising edge and opens one row's transmission gates for the high half. Between writes every WBL is held at vdd, so a stored 0 is the state that decays with no traffic.

A read releases the read-bitline precharge about 1 ns after `read_go` rises, once the WBLs have settled, and then pulls the row's read wordline low. A cell that holds 1 discharges RBL and a cell that holds 0 leaves it high. A replica column (one real cell held at 1, against twice the drawn bitline's load) fires SAE when its bitline crosses about vdd/2. Each sense amplifier then compares RBL with its own sampled copy of vref and latches the result until the next read. Two slow stages after SAE (1.1 ns at tt) a one-shot release returns the array's read wordline to vdd and restores the precharge, so the unselected 1s stop feeding the bitline. The replica stays on `read_go`, so SAE fires once a read.

The refresh walker raises 16 requests in every `refresh_interval` cycles and counts up to 31 that wait. For each it reads the next row in turn when the read port is idle, captures the sense latches at the next rising edge and writes the word back in the next cycle whose write port is idle. It drops a write back when the host writes that row first, and `busy` is high exactly while a refresh row is in flight. A host read and a host write to the same row in one cycle return the written word. A reset clears the walker's pointer, phase and backlog and drops the row in flight, and a write under way when `reset_n` falls runs to the end of its high half.

### Rules for the host

The rules keep every row's age (the time since it was last written, by the host or by a refresh) within 6980 cycles (139.6 us), the worst of 40 samples at sf, 70 C and 1.4 V in a run made before the sense amplifier was redrawn. At the specification's corners the worst cell holds longer (178.5 us at ff_hot in the CI run). At sf, 70 C and 1.4 V a host that keeps these rules with 6661-cycle bursts at an interval of 250 cycles fails, so there bursts and intervals that bring a row's age near 6980 cycles lose data. Take I as `refresh_interval` (32 for any value under 32). The walker's k-th request after `reset_n` or `refresh_enable` rises falls due at the end of cycle ceil(k I / 16).

- For each request, leave an idle read cycle after it, followed at once by an idle write cycle, before the next request falls due.
- Start a burst (any run of cycles that breaks the first rule) only when every request but one just due has had its pair, and not before the 17th request after a reset or after `refresh_enable` rises. After a burst in which n requests fell due, keep both ports idle for 2 min(n, 31) + 4 cycles.
- With B the longest burst, keep I + max(ceil(I / 16), B + 2 min(ceil(16 B / I), 31) + 4) + 3 cycles, plus L + I + ceil(I / 16) + 3 for each reset or refresh pause of L cycles, within 6980 cycles. At a 5 us interval (250 cycles) that allows bursts of 6661 cycles at the specification's corners.

A host that breaks these rules, for example with alternating 125-cycle write and read bursts, can leave a row unrefreshed for several intervals, because a word that waits for its write back stops further refresh reads. The datasheet's section on the rules works an example.

### Retention tracking mode

With `refresh_track` and `refresh_enable` high the walker stops and the controller reads two monitor rows instead: on every column a monitor (`cells/monitor.spice`) holds a 1 on row 16 and a 0 on row 17 in nodes that decay 10 to 12 times faster than a bitcell of the same state (drawn monitor, CI run). A check reads both rows within `refresh_interval` cycles (the check period P) of any cycle that drove a WBL low, and row 17 alone 16 P after the last check otherwise. A wrong bit rewrites both monitor rows and then refreshes the 16 rows back to back, yielding to the host. A trip also runs at reset release and when the mode is switched on. The datasheet's section on the mode gives its rule for the host (at P = 250 cycles, at most 500 busy cycles in any 521) and its figures.

| Own row | Aim | Figure | Corners and samples | Source | Run |
|---|---|---|---|---|---|
| Monitor retention ratio rho, both states | at least 6 | 10.23 | every locked corner | drawn monitor and lone bitcell, gmin cut | CI run |
| WBL load with the monitor | at most 1.5 times | 1.45 | worst of five corners | drawn monitor and column | CI run |
| track_ratio | at least 1 | 1.82 | ff_hot at 1.4 and 1.8 V, 40 samples each | drawn | CI run |
| Tracking bench failures | 0 | 0 | tt, whole macro | drawn core | CI run |
| Standby power in the mode | at most 0.5 uW | 0.301 uW | tt, P = 250 cycles | drawn core | CI run |
| Static-interval power over the mode's | at least 4 | 5.61 | tt | drawn core | CI run |
| Mode's bit-failure probability | at most 1e-6 | 1.8e-7 for the 1; no figure for the 0 (listed in `signoff/pending`) | ff_hot, 1.4 V, 2 samples | model | `signoff sim` of model, commit 4aa3d22 |

The drawn monitor's M1 node couples 0.66 fF to WBL, which track_ratio's bench, holding WBL low, does not see; `signoff/pending` lists it (monitor_wbl_coupling).

## Getting started

On a fresh machine with the tools of the chip kind (ngspice, Icarus Verilog, Magic, Netgen, Yosys, OpenROAD with its flow under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`), two commands do everything:

```
make pattern    # builds the cosimulation and runs the whole-macro checkerboard at tt, printing errors = N
make test       # installs the Python packages, runs the plain controller testbench and the Python tests
```

`make` alone builds the cosimulation images, draws every block of the core in Magic and assembles the core (`build/layout/*.gds`), and writes the read driver's and the core's netlists with their fingers merged (`build/merged/`, from `signoff extract`). `make logic` runs the controller's cocotb bench and reset test, and `make flow` takes the controller through the stock OpenROAD flow (`$FLOW_HOME`, platform sky130hd) to a timed route. `make abutted` extracts three abutted columns once for their coupling, `make picture` redraws `doc/column_layout.png` and `doc/core_layout.png` and prints the core's wiring capacitance by net class, and `make figures` redraws the datasheet's figures from the last `signoff run signoff/coop.toml`. These last three are not part of CI.

## Sign-off

The project needs `signoff`, which runs our benches at every corner of the locked limits and judges each figure against the specification's. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `signoff/coop.toml` holds the macro's rows, with the extracted core in the whole-macro benches and each drawn block extracted wherever a bench places it alone. Every drawn block is also signed off by a configuration of its own (DRC, LVS, extraction and its own rows), and the tracking mode's whole-macro bench and rows have one too, so that CI runs that long bench beside the macro's:

| Configuration | Block | Own rows |
|---|---|---|
| `signoff/core.toml` | the core: columns, monitors, drivers, timer, replica, decap | checkerboard at tt on the extracted core |
| `signoff/tracking.toml` | the whole macro in the retention tracking mode, on the drawn core | the tracking bench's five rows (failures, standby power, power ratio, monitor node levels) |
| `signoff/column.toml` | the column: bitcells, WBL driver, precharge, sense amplifier | write time of the column alone |
| `signoff/wwl_driver.toml` | write-wordline driver | node levels after the closing; closing skew (stretch) |
| `signoff/monitor_wwl_driver.toml` | write-wordline driver of a monitor row | monitor node levels after the closing; closing skew (stretch) |
| `signoff/rwl_driver.toml` | read-wordline driver | RWL level with sixteen 1s reading |
| `signoff/sense_timer.toml` | sense timer and replica | release of the read after SAE |
| `signoff/monitor.toml` | retention monitor | rho |
| `signoff/vref_decap.toml` | vref decap | capacitance |
 CI (`.ci/run`) builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/` (the macro's on every core, the others one job at a time beside it), and prints its wall and CPU time.

The whole-macro benches simulate the extracted core and probe its flat net names (`xcore.xarray_xcolumn0_xcell5_sn`), so they do not run with `signoff sim --schematic`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `column`, `replica`, `array` and `core` only place blocks and loads |
| `layout/` | a Magic script for each drawn block, their shared procedures, the core's assembly and its pin reader, the three-column extraction, the layout pictures and the core's capacitance by net class |
| `rtl/` | the controller, `coop_ctrl.sv` |
| `benches/` | ngspice decks, their shared harnesses, the cosimulation tops of the pattern and power benches, the model's array, the controller's cocotb bench and reset test (`benches/logic`), and the crossings' configuration |
| `measure/` | retention measurement from ngspice raw files, and the tracking bench's command (`measure/tracking.py`) |
| `model/` | the bit-failure model and its two command benches (`doc/model.rst`), and the tracking mode's timing (`model/tracking.py`) |
| `flow/` | the controller's run through the stock OpenROAD flow and its timing at the slow and fast library corners |
| `tests/` | tests of the measurement, model, logic-bench and figure code, the plain controller testbench (`tests/rtl`), planted faults (`tests/faults`) |
| `doc/` | the datasheet, the model, the design review, notes on design failures met on the way, and the datasheet's figures with their generator (`doc/figures/plot.py`) |
| `signoff/` | the sign-off configurations, the locked limits, the list of open items, and under `include/` the cells and views that the macro's and the tracking mode's configurations share |
| `.ci/` | the CI script and the report of each bench's minutes that it prints |
