# Coop

Coop is a 256-bit dual-port gain-cell eDRAM macro in SKY130, organised as 16 words of 16 bits, for the packet buffer of a low-power 2.4 GHz radio. Each bit is a 3T gain cell whose write port is a full NMOS plus PMOS transmission gate, so full levels are written from the single 1.4 to 1.8 V supply and no wordline is boosted or negative. A refresh controller in SystemVerilog walks the rows and yields to both ports. The circuits are hand-written SPICE on the kit's devices, the controller is cosimulated in ngspice through d_cosim and Icarus, and the measurement code is Python.

## Block diagram

```
             write port          read port          refresh_enable, refresh_interval
                 |                   |                        |
         +-------v-------------------v------------------------v--------+
clk ---->|  coop_ctrl (SystemVerilog, sky130_fd_sc_hd)                  |--> read_data[15:0]
reset_n->|  port registers, arbitration, refresh walker, clock gates    |--> busy
         +--+------------+------------+-------------+--------------^----+
   write_row[15:0]  read_row[15:0]  wbl_data[15:0]  read_go   sense_data[15:0]
            |  (each through a 0.3 ns delay and a sky130_fd_sc_hd__buf_2)  |
      +-----v----+ +-----v----+  +----v-----------------------------+----+
      | wwl_drv  | | rwl_drv  |  |  16 columns (cells/column.spice):     |
      | x16 rows | | x16 rows |  |   wbl_driver -> WBL                   |
      | WWL,WWLB | | RWL      |  |   16 x bitcell (TG write, nfet read)  |
      +-----+----+ +-----+----+  |   precharge (PMOS) -> RBL             |
            +------------+------>|   sense_amp: sampled reference,       |
                                 |   StrongARM, SR latch                 |
                                 +--------------^------------------------+
           read_go --> sense_timer + replica ---+ pre, SAE
                       vref (input through 10 kOhm, vref_decap on the bus)
```

## Results

Every figure below comes from ngspice on the transistor netlists (the schematics with junction areas and the estimated wire loads). None comes from an extracted layout yet, and the model is not built yet. "CI run" is `.ci/run` on a clean clone of commit ef93793 on 2026-12-22, whose `signoff run signoff/coop.toml` ended SIGNOFF OPEN with every failure on the pending list. The retention figures come from a later run of `signoff sim signoff/coop.toml retention` (all three retention rows, 81 runs) after the retention bench was given the full load of the other fifteen columns on `pre` and `sae`.

| Row | Limit | Figure | Corners and samples | Run |
|---|---|---|---|---|
| Checkerboard and inverse at typical, errors | 0 | 0 | tt | CI run |
| Checkerboard and inverse, errors | 0 | 0 | all five corners | CI run |
| Checkerboard at 1.3 V (stretch), errors | 0 | 0 | all five corners at 1.3 V | CI run |
| Worst retention | at least 10 us | 53.5 us | ff_hot at 1.4 and 1.8 V, 40 samples each | `signoff sim signoff/coop.toml retention` |
| Worst retention (stretch) | at least 40 us | 53.5 us | as above | as above |
| Median retention | at least 200 us | 562 us | tt, nominal cell | as above |
| Read access | at most 10 ns | 1.90 ns | ss_cold | CI run |
| Write time | at most 5 ns | 0.34 ns | ss_cold | CI run |
| Sense offset sigma | at most 15 mV | 8.2 mV | tt, 40 samples | CI run |
| Retention power | at most 50 uW | 41.8 uW | tt, refresh every 5 us | CI run |
| Bit-failure probability | at most 1e-6 | not built | ff_hot, 1.4 V | model, pending |
| Model against transistors, median | at most 25% | not built | tt | model, pending |

The retention figure is the worse of two states for every cell: a 0 held with WBL at vdd (the standby level) and a 1 held with WBL at ground (the worst write traffic). In every run so far the 1 against WBL at ground is the weaker state, and no 0 reached the decision level within the 4 ms hold. The CI run took 1551 s on 8 cores, of which `signoff run` took 1543 s. Its longest bench was the pattern at ss_cold, 706 s of ngspice analysis with eight runs sharing the machine (`make pattern`, which runs the tt pattern beside its 1.3 V stretch run, took 410 s of analysis for the tt run). Under the full load of CI the pattern runs exceed the plan's budget of 8 CPU minutes a corner, and run alone they stay within it.

## Ports

| Pin | Dir | Width | Function |
|---|---|---|---|
| vdd, vss | supply | | analog supply of array and periphery, 1.4 to 1.8 V |
| vccd, vssd | supply | | controller cells, same voltage as vdd |
| clk | in | 1 | 50 MHz, 45 to 55% duty cycle |
| reset_n | in | 1 | asynchronous assert, synchronous release |
| vref | analog in | 1 | sense reference, vdd - 0.30 V at every corner (`benches/vref.spice`) |
| write_enable, write_address, write_data | in | 1, 4, 16 | set up before and held 0.5 ns after the rising edge |
| read_enable, read_address | in | 1, 4 | as the write port |
| read_data | out | 16 | valid after the rising edge that follows the read, held until the next host read |
| busy | out | 1 | high from the refresh read of a row until its write back ends |
| refresh_enable | static in | 1 | refresh runs while high |
| refresh_interval | static in | 16 | clock cycles in which every row is refreshed once; values under 32 act as 32 |

## Operation

Every access takes one clock cycle, and the analog core acts in the high half of the clock. A write drives the write bitlines with the word at the rising edge and opens one row's transmission gates for the high half. Between writes every WBL is held at vdd, so a stored 0 is the state that decays with no traffic.

A read releases the read-bitline precharge about 1 ns after `read_go` rises, once the WBLs have settled, and then pulls the row's read wordline low. A cell that holds 1 discharges RBL and a cell that holds 0 leaves it high. A replica column (one real cell, rewritten to 1 while `pre` is low, against twice a column's load) fires SAE when its bitline crosses about vdd/2. Each sense amplifier then compares RBL with its own sampled copy of vref and latches the result until the next read.

The refresh walker reads a row on the read port, captures the sense latches at the next rising edge and writes the word back on the write port. It yields to the host on both ports, counts requests that wait, and drops a write back when the host writes that row first. A host read and a host write to the same row in one cycle return the written word.

### Rules for the host

- Leave, for each row request of the walker (16 per `refresh_interval` cycles), one idle read cycle followed by one idle write cycle before the next such pair.
- Let the walker's backlog clear between two bursts that block a port, and keep every such burst shorter than the worst retention less the refresh interval (5 us at the fast corner with a 5 us interval).

The second rule covers a host that alternates write and read bursts: a word that waits for its write back stops further refresh reads, so without it a row could go unrefreshed for several intervals.

## Getting started

On a fresh machine with the tools of the chip kind (ngspice, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`), two commands do everything:

```
make pattern    # builds the cosimulation and runs the whole-macro checkerboard at tt, printing errors = N
make test       # installs the Python test packages, runs the controller testbench and the measurement tests
```

`make` alone builds the cosimulation images and checks that the placement netlists match their generator, `tools/place.py`.

## Sign-off

The project needs `signoff`, which runs our benches at every corner of `signoff/coop.limits.toml` and judges each figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. CI (`.ci/run`) builds everything, runs `make test`, and then `signoff run` on each configuration in `signoff/`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `column`, `replica`, `array` and `core` only place blocks and wire loads (generated by `tools/place.py`) |
| `rtl/` | the controller, `coop_ctrl.sv` |
| `benches/` | ngspice decks, their shared harnesses, and the cosimulation tops of the pattern and power benches |
| `measure/` | retention measurement from ngspice raw files |
| `tests/` | measurement tests, the controller testbench (`tests/rtl`), planted faults (`tests/faults`) |
| `doc/` | the datasheet, the design review, and notes on design failures met on the way |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
