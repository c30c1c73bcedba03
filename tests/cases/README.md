# Raw file cases

The raw files here were written by ngspice-45 from the deck `sawtooth.sp`, run once from the project root:

```
ngspice -b tests/cases/sawtooth.sp
```

| File | Format | Contents |
|---|---|---|
| sawtooth.raw | binary, real | transient, 2.74 us: `v(saw)`, `v(phase)`, `i(vsense)` |
| sawtooth_ascii.raw | ascii, real | the same vectors as sawtooth.raw |
| rc_ac.raw | binary, complex | AC sweep of a 1 kohm, 1 nF low-pass, 1 kHz to 1 MHz: `v(out)` |
| rc_ac_ascii.raw | ascii, complex | the same sweep as rc_ac.raw |

The sawtooth is a pulse source with a 1.35 us rise and a 20 ns fall from -1.2115 V to -1.1885 V, so it has 23 mV peak to peak and a 1.37 us period. The tests read these values back, together with the current through a 1 kohm load and the response of the RC filter. ngspice puts breakpoints on the source corners, so the peaks are exact samples.

The files must be regenerated whenever the deck changes. Note that ngspice writes the run date into each header and lowercases the title.

Truncated, garbled and synthetic limit-cycle records are not kept here. The tests build them in a temporary folder from these files or from known waveforms.
