# lodwell-bias-pump

lodwell-bias-pump is a regulated negative well-bias generator for SKY130. It
holds the isolated p-well under the packet-buffer SRAM of a network switch chip
at -1.20 V from a 1.8 V supply, so that reverse body bias cuts the SRAM's
retention leakage. The rail sits beside a SerDes, so low ripple is the main
concern.

The pump is the hybrid pumping circuit of Tsukikawa et al. ("An Efficient
Back-Bias Generator with Hybrid Pumping Circuit for 1.5-V DRAM's", Section
III). A PMOS clamp and an NMOS pass device, both gate-boosted by their own MIM
coupling capacitors, take the pump node to -vcc with no threshold loss. Both
are 5 V (g5v0d10v5) devices, and the pass device sits in a p-well at vbb inside
deep n-well. A level detector compares the well with a divided bench reference
once per clock period, with a clocked latch after a 1 uA preamplifier, and
gates the 50 MHz clock whole periods at a time, so the loop regulates in skip
mode.

```
   vref   ibias           en   pd   clk
    |       |              |    |    |
 +--+-------+--+  bias_p  +-+----+----+---------------------+
 | level       |<---------+ bias_mirror                      |
 | detector    |          +--------------------------------+ |
 | divider,    | pump_req | clock_driver                    |
 | preamp,     +--------->| latch, clock gate, phases,      |
 | clocked     | clk_buf  | drivers                         |
 | latch, park |<---------+                                 |
 +------+------+          +--+-----------+-----------+------+
        |                 phi_clamp   phi_pump    phi_pass
        |                 +--+-----------+-----------+------+
 vbb ---+-----------------+ pump_stage (5 V devices, DNW)    |
  |                       +----------------------------------+
 100 pF MIM well + leakage sink (testbench)
```

## Results

The figures come from `signoff run signoff/bias_pump.toml`, the run that CI
makes, with vbb_core extracted from its layout (Magic, capacitance only) and
the clock driver and mirror as schematics with estimated wire loads. Worst is
over the five corners (tt, ss_cold, ff_hot, sf_cold, fs_cold) and the row's
loads. The level detector decides once per clock period with a clocked latch,
drawn with its set-reset latch as one mirrored block.
On the extracted core every row that gates is met but two: the detector's own
supply (13.3 uW at tt against 8 uW, 5.4 uW of it the charge into its clock pin)
and the generator's supply at no load, which that supply holds (21.8 uW against
20 uW). Both are listed with their figures in `signoff/pending`, and the
design failures behind them in doc/failures.rst. A stroke pumps 1.80 pC from
a 3.2 pF pump capacitor, and the clock driver and pump stage spend 1.98 uW per
uA of load above the pumped charge (make charge, schematic leaves, sweep
notes), against 2.88 uW/uA with the 2.5 pF capacitor.

| Row of the specification | Limit | Extracted core, worst (where) | Status |
|---|---|---|---|
| Unregulated \|Vbb\|/Vcc, no load, 1.62 V, every process and temperature corner | at least 0.9 V/V | 0.9416 V/V (ff_hot temp=85 vdd=1.62) | met |
| Mean Vbb at 10 uA load, typical corner alone | -1.28 to -1.12 V | -1.207 V (tt iload=10u) | met |
| Mean Vbb over 0 to 25 uA load, untrimmed | -1.28 to -1.12 V | -1.21 V (ff_hot iload=0) | met |
| Mean Vbb over 0 to 25 uA load with 3-sigma mismatch, untrimmed | -1.28 to -1.12 V | -1.137 V (ss_cold iload=25u, 3sigma of 12 samples) | met |
| Vbb ripple, peak to peak, at 20 uA load | at most 60 mV | 45.91 mV (ff_hot iload=20u) | met |
| Regulation loop stability: bounded limit cycle, peak to peak, at no load and full load | at most 60 mV | 47.52 mV (ff_hot iload=25u) | met |
| Start-up from enable into 100 pF and 10 uA, to within 5% of final | at most 6 us | 1.348 us (sf_cold), see the note below | met |
| Supply power at 10 uA load, typical, 1.8 V, 27 C | at most 150 uW | 62.2 uW (tt iload=10u) | met |
| Output power over total supply power at 20 uA, typical | at least 40 % | 23.62 % (tt iload=20u) | stretch, missed |
| Model ripple against transistors at 20 uA, typical | at most 25 % | 16.11 % (tt) | met |
| Comparator noise contribution to ripple, peak to peak, estimated from .noise | printed | 6.506 mV (ff_hot) | stretch, printed |

The start-up figure is the time to within 5% of the mean of the last 1.2 us of
a 6 us record, which lies short of the settled level. The time to the settled
level is not measured by the project's benches.

| Project row | Limit | Extracted core, worst (where) | Status |
|---|---|---|---|
| Mean vbb at the end of the start-up record, so that a pump that never starts cannot pass startup_time | -1.28 to -1.12 V | -1.171 V (ss_cold) | met |
| Supply power at the generator's vcc pin at no load | at most 20 uW | 21.83 uW (tt iload=0) | missed |
| Peak of vbb - N3 during a stroke, from vbb = 0 V and -1.20 V | at most 0.5 V | 0.3307 V (ff_hot vstart=0) | met |
| Peak of N3 above the clamp n-well, from vbb = 0 V and -1.20 V | at most 0.5 V | 0.4079 V (ss_cold vstart=0) | met |
| Falling trip point referred to vbb, against -1.20 V | -10 to 10 mV | -6.967 mV (ss_cold) | met |
| Detector supply power, vcc pin and clock pin, pump at rest | at most 8 uW | 13.29 uW (tt) | missed |
| Rising clock edge to a resolved latch, longest of 50 periods held from rest at the level that balances the latch, an unresolved period counted whole | at most 19 ns | 15.53 ns (ss_cold) | met |
| Current drawn from vref while regulating | at most 1.5 uA | 1.176 uA (ff_hot) | met |
| Parked vbb from -1.20 V with en low, clock running and stopped | -50 to 50 mV | 0.008442 mV (ff_hot clk_on=1) | met |
| Current drawn from vref while parked | at most 10 nA | 0.5685 nA (ff_hot clk_on=1) | met |
| Least dead time between clamp and pass device, both edges | at least 0.5 ns | 0.7074 ns (ff_hot) | met |
| A high pulse shorter than the dead time makes no pass-device pulse (1 if swallowed) | at least 1 | 1  (tt) | met |
| Clock edge to the end of the phi_pump edge, the longer half period | at most 10 ns | 9.091 ns (ss_cold) | met |
| Delay from the upper threshold crossing on a rising 0.25 mV/ns vbb ramp to the next stroke | at most 40 ns | 37.28 ns (ff_hot) | met |
| Comparator tail current, two mirror units, from the 1 uA bench sink | 1.5 to 3 uA | 1.937 uA (sf_cold) | met |
| Largest voltage across the pump driver's output devices, gate to drain, drain to source and gate to source | at most 5.5 V | 2.212 V (ff_hot vstart=0) | met |
| Highest pump_req with ibias left open while vbb crosses both thresholds | -100 to 100 mV | 1.413 mV (ff_hot) | met |
| Mean vbb at 0 uA from the model fitted to the blocks | -1.28 to -1.12 V | -1.219 V (ff_hot) | met |
| Mean vbb at 25 uA from the model fitted to the blocks | -1.28 to -1.12 V | -1.208 V (ff_hot) | met |
| Ripple at 0 uA, peak to peak, from the model fitted to the blocks | at most 60 mV | 48.12 mV (ff_hot) | met |
| Ripple at 25 uA, peak to peak, from the model fitted to the blocks | at most 60 mV | 46.98 mV (ff_hot) | met |
| Largest load that the model holds with a stroke on every clock edge, q(V_L)/T less the divider | at least 30 uA | 49.8 uA (sf_cold) | met |
| Model ripple against transistors at 10 uA, typical | at most 25 % | 3.322 % (tt) | met |
| Model ripple against transistors at 20 uA, every corner | at most 25 % | 18.14 % (fs_cold) | met |

The drawn core (`signoff run signoff/vbb_core.toml`) passes DRC and LVS, and its own row, the falling trip point of the core alone, reads -2.5, -6.6 and -2.5 mV at tt, ss_cold and ff_hot (core bench, extracted). Its area is 70,775 um2. The noise row is an estimate from .noise on a copy of the divider and comparator input stage (schematic).

![vbb_core layout](doc/vbb_core_layout.png)

The runs at the range crossings are in the sweep notes (doc/).
What is not met or not built yet is listed in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | 1.62 to 1.98 V |
| vss | supply | ground and p-substrate |
| vbb | output | well bias, -1.20 V, into 100 pF of MIM and 0 to 25 uA of leakage; tied to ground while parked |
| vref | input | 1.20 V reference, 1 uA drawn while regulating |
| ibias | input | 1 uA drawn out of the pin |
| clk | input | 50 MHz, 50% duty, 0 to vcc |
| en | input | high to regulate; low parks the generator |
| pd | input | high to power down, overrides en |

## Use

The project needs the `signoff` command of this machine, with ngspice,
xschem, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. `signoff`
is the project's sign-off: only a run whose last line reads SIGNOFF PASS is
signed off. Rows that are not met yet are listed with their reasons in
`signoff/pending`, and a run with such rows ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make netlists` | the leaf netlists for simulation, with their wire-load estimates |
| `make lvs-netlist` | the netlist of vbb_core for LVS, without estimates; fails on anything but kit devices |
| `make layout` | vbb_core drawn by Magic from `layout/vbb_core.tcl` into build/layout |
| `make sim` | the whole generator at typical and 10 uA, on the extracted core |
| `make check` | the Python tests, then `signoff run` on each configuration in `signoff/` (what CI runs) |
| `make crossings` | each block's bench at the range crossings, and the 20 uA ripple at 1.98 V (recorded, outside CI) |
| `make mismatch` | 100 mismatch samples of the regulation bench (recorded, outside CI) |
| `make plots` | the tt start-up and regulation runs, the datasheet's PNG files from them, and the layout picture |
| `make characteristics` | the datasheet's electrical-characteristics table from the last `make check` |
| `make spectra` | the model fitted at the five corners, swept over 0 to 25 uA: spur table and the model plots (recorded, outside CI) |
| `make power` | the regulation bench with one vcc source per leaf, supply power by block at tt and 0, 10 and 20 uA (recorded, outside CI) |

`signoff/bias_pump.toml` judges every row with vbb_core extracted from its
layout and the clock driver and mirror as schematics. `signoff/vbb_core.toml`
holds the core's DRC, LVS and its own row. `sweeps/schematic.toml` is the same
set of benches with all four leaves as schematics, for work on the leaves
(`signoff sim sweeps/schematic.toml BENCH --corner tt`).

Python 3 with numpy, scipy and pytest is needed (`pip install -e '.[test]'`), and matplotlib for `make plots`. Every package that the specification names is served, so nothing stands in for one. The raw-file reader is the project's own short numpy reader.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| layout/ | the Magic script that draws vbb_core |
| spice/ | hand-written levels above the leaves (`vbb_core`, `vbb_generator`) |
| benches/ | ngspice testbenches |
| biaspump/ | ripple, spur and start-up measurement, the model and its bench (Python) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| sweeps/ | configurations and table scripts for the recorded sweeps and the datasheet |
| tests/ | pytest; `cases/` holds inputs made here |
| doc/ | datasheet, design review, design failures, sweep tables, plots and their generators |
| tests/faults/ | planted faults, each a patch applied to a copy |
