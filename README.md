# dobber-quad

dobber-quad is a 2.4 GHz zero-IF downconversion mixer for SKY130 at 1.8 V,
made for the receiver of an industrial wireless sensor hub. It is a
double-balanced active mixer whose main figure is IIP2 held across a 40 MHz
IF band by one production trim code. Three trims are set together, as in
"Wideband cancellation of second order intermodulation distortions in a
60-GHz zero-IF mixer" (Sections III and IV): the load resistance balance,
the load capacitance balance and the gate-bias offset of the switching quad.
The two load trims null the load-mismatch term at every IF, and the gate
offset nulls the differential IMD2 current of the switches.

## 1 Block diagram

The transconductor, quad and load form mixer_core. The trim DACs, the IF
buffer and the serial trim port complete the IP.

```
 rf_p, rf_n ──► transconductor ──d_p, d_n──► switching_quad ──out_p, out_n──► if_buffer ──► if_p, if_n
 ibias ───────► pair, tail, bleed,            four switches,      │                native      1 pF ∥ 10 kΩ
                replicas (vgq, vbp)           LO AC-coupled       │                followers
 lo_p, lo_n ─────────────────────────────────► per-gate bias      load: RL, trim branch,
                                              ▲ vg_p, vg_n        C_L, 4-bit C banks
 trim_port ──g[5:0]──► trim_dac (gate) ───────┘                    ▲ vr_p, vr_n   ▲ cp, cn
 sclk sdi    ──r[5:0]──► trim_dac (load) ──────────────────────────┘              │
 sle rst_n   ──cp[3:0], cn[3:0]───────────────────────────────────────────────────┘
```

## 2 Results

<!-- results:begin -->
No sign-off run has been recorded yet.
<!-- results:end -->

## 3 Tools

The project needs the tools below on the PATH. `.ci/run` installs the
Debian packages and stops with a message where a tool of the machine image is
missing.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending. |
| ngspice 45 with d_cosim and Icarus support | Benches |
| Icarus Verilog 13 | The trim port inside the system bench |
| Yosys with read_slang | Synthesis checks of the port |
| Tcl 8.6 and tcllib (Debian packages tcl, tcllib) | Measurements, trim bench, tests |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | Device models |

## 4 Use

On a fresh machine two commands do all the set-up and checking:

| Command | Does |
|---|---|
| `make` | Builds the port's Icarus image and runs `signoff run signoff/dobber_quad.toml` |
| `make test` | Runs the tcltest suites, then the same sign-off run |
| `make results` | Rewrites the table of Section 2 from the last sign-off run |

A whole sign-off run takes about 25 minutes on 8 cores. While designing, one
bench runs at one corner with `signoff sim signoff/dobber_quad.toml conversion
--corner tt`.

## 5 Repository

The repository is laid out as follows.

| Folder | Holds |
|---|---|
| circuit/ | One SPICE subcircuit a block: transconductor, switching_quad, load, mixer_core, trim_dac, if_buffer, dobber_quad |
| rtl/ | trim_port.sv |
| bench/ | ngspice decks, their shared sources and the port's cosimulation wrapper |
| tcl/ | Measurements, bench post scripts, the trim bench and the README table generator |
| signoff/ | The locked limits, the configuration and the list of open items |
| tests/ | tcltest suites, cases/, fixtures/ and faults/ |
| doc/ | Design review and design notes |
