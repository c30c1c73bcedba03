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
and gates the 50 MHz clock whole periods at a time, so the loop regulates in
skip mode.

```
   vref   ibias           en   pd   clk
    |       |              |    |    |
 +--+-------+--+  bias_p  +-+----+----+---------------------+
 | level       |<---------+ bias_mirror                      |
 | detector    |          +--------------------------------+ |
 | divider,    | pump_req | clock_driver                    |
 | comparator, +--------->| latch, clock gate, phases,      |
 | park switch |          | drivers                         |
 +------+------+          +--+-----------+-----------+------+
        |                 phi_clamp   phi_pump    phi_pass
        |                 +--+-----------+-----------+------+
 vbb ---+-----------------+ pump_stage (5 V devices, DNW)    |
  |                       +----------------------------------+
 100 pF MIM well + leakage sink (testbench)
```

## Results

Every figure below is from `signoff run signoff/bias_pump.toml`, the run
that CI makes, on the schematic with estimated wire loads. None is from an
extracted layout or from the model, since neither exists yet. Worst is over
the five corners (tt, ss_cold, ff_hot, sf_cold, fs_cold) and the loads of the
row, and tt is the typical corner alone.

| Row of the specification | Limit | Worst (where) | tt | Bench | Status |
|---|---|---|---|---|---|
| Unregulated \|Vbb\|/Vcc, no load, 1.62 V | at least 0.90 | 0.944 (ff_hot, 85 C) | 0.949 (85 C) | unregulated | met |
| Mean Vbb, 0 to 25 uA, untrimmed | -1.20 V +- 80 mV | -1.1960 V (sf_cold, 25 uA) | -1.1971 V (25 uA) | regulation | met |
| Mean Vbb with 3-sigma detector mismatch, 12 samples | -1.20 V +- 80 mV | -1.2565 V (tt, 0 uA) | -1.2565 V (0 uA) | regulation | met |
| Mean Vbb at 10 uA, typical alone | -1.20 V +- 80 mV | | -1.2017 V | regulation | met |
| Ripple at 20 uA | at most 60 mV | 34.2 mV (ff_hot) | 26.3 mV | regulation | met |
| Limit cycle at 0 and 25 uA | at most 60 mV | 34.2 mV (ff_hot, 25 uA) | 29.4 mV (25 uA) | regulation | met |
| Start-up into 100 pF and 10 uA, to 5% | at most 6 us | 1.49 us (sf_cold) | 0.99 us | startup | met |
| Supply power at 10 uA, 1.8 V, 27 C | at most 150 uW | | 58.9 uW | regulation | met |
| Stretch: output over supply power at 20 uA | at least 40% | | 25.6% | regulation | missed (stretch) |
| Model ripple against transistors at 20 uA | within 25% | | | model | not built |
| Comparator noise contribution to ripple (estimate from .noise) | none | 4.5 mV | 3.7 mV | noise | printed |

The project's own rows hold the design-review cases and each block's bench.

| Project row | Limit | Worst (where) | tt | Bench | Status |
|---|---|---|---|---|---|
| vbb at the end of start-up | -1.28 to -1.12 V | -1.1799 V (ss_cold) | -1.1896 V | startup | met |
| Peak of vbb - N3, from vbb = 0 and -1.20 V | at most 0.5 V | 0.210 V (tt, 0 V) | 0.210 V | pump | met |
| Peak of N3 above the clamp well | at most 0.5 V | 0.490 V (ss_cold, 0 V) | 0.352 V | pump | met |
| Falling trip point against -1.20 V | within 10 mV | -5.1 mV (fs_cold) | -3.6 mV | detector | met |
| vref current while regulating | at most 1.5 uA | 1.18 uA (ff_hot) | 1.00 uA | detector | met |
| Parked vbb, clock running and stopped | within 50 mV | 0.012 mV | 0.001 mV | park | met |
| vref current while parked | at most 10 nA | 0.0008 nA | 0.0006 nA | park | met |
| Least dead time | at least 0.5 ns | 0.82 ns (ff_hot) | 0.97 ns | clock | met |
| Runt high phase swallowed | 1 | 1 | 1 | clock | met |
| Longer half period | at most 10 ns | 10.13 ns (ss_cold) | 6.50 ns | clock | missed, listed |
| Threshold crossing to next stroke, 0.25 mV/ns | at most 40 ns | 38.7 ns (ff_hot) | 18.7 ns | loop | met |
| Comparator tail current | 1.5 to 3 uA | 1.94 uA (sf_cold) | 1.99 uA | mirror | met |

At tt and 10 uA the supply splits into 35.2 uW for the clock driver (clock
path and pump driver, which carries the pumped charge), 8.1 uW for the pump
stage's gate drivers and 12.4 uW for the detector and mirror. The loop then
runs two strokes per burst with a 4.24 MHz skip-mode spur at -42.2 dBV. What
is not met or not built yet is listed in `signoff/pending`.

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
| biaspump/ | ripple, spur and start-up measurement (Python) |
| signoff/ | sign-off configurations, the locked limits, the pending list |
| sweeps/ | configurations and table script for the recorded sweeps |
| tests/ | pytest; `cases/` holds inputs made here |
| doc/ | datasheet notes, design review, design failures |
