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

RESULTS_TABLE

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

The project needs the `signoff` command of this machine, with ngspice, xschem
and the SKY130 PDK under `PDK_ROOT`. `signoff` is the project's sign-off: only
a run whose last line reads SIGNOFF PASS is signed off. Rows that are not met
yet are listed with their reasons in `signoff/pending`, and a run with such
rows ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and runs the whole generator at typical, 10 uA |
| `make check` | the Python tests, then `signoff run` on each configuration in `signoff/` (what CI runs) |

Python 3 with numpy, scipy and pytest is needed (`pip install -e '.[test]'`), and matplotlib for `make plots`. Every package that the specification names is served, so nothing stands in for one. The raw-file reader is the project's own short numpy reader.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | hand-written levels above the leaves (`vbb_core`, `vbb_generator`) |
| benches/ | ngspice testbenches |
| biaspump/ | ripple, spur and start-up measurement (Python) |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest; `cases/` holds inputs made here |
| doc/ | datasheet notes, design review, design failures |
