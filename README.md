# MANOR

MANOR is a self-calibrating LC VCO for the IHP SG13G2 kit. It covers 9.5 to
11.8 GHz and feeds the divide-by-2 and divide-by-4 LO chain of a Wi-Fi and
Bluetooth microcontroller (802.11a, 802.11b/g and Bluetooth). An NMOS
cross-coupled pair with an NMOS tail drives a 0.5 nH centre-tapped coil, a
6-bit binary bank of 63 MIM units and an AC-coupled accumulation-mode
varactor. The off switches of the bank have their drain and source pulled to
vdd through rhigh resistors by a second inverter per bit, which lowers their
junction capacitance (the technique of the reference paper listed in
section 7). A CML buffer drives the carrier outputs and a divide-by-64 chain.
The calibration logic counts the divide-by-64 clock against the 40 MHz
reference and runs a binary band search each time en rises. Its main figure
is the phase noise at 1 MHz offset.

## 1. Block diagram

```
 ibias ──► bias ── ntail, nbuf, ndiv ─────────────────────────────┐
 en ─────►                                                         │
        ┌──────────────── tank ──────────────────┐            ┌────▼──────┐  carp, carn
        │ coil   cap_array + bank_switch         ├─ outp ────►│cml_buffer ├──► next divider
        │ vco_core (pair, tail)  varactor        ├─ outn ────►│           ├─► cml_div2 ─► cml2cmos
        └──────▲─────────────────▲───────────────┘            └───────────┘   ─► 5 x tspc_div2 ─► div64
           band[5:0]        vt ◄─ tune_mux ◄─ vtune, park                                │
        ┌──────┴─────────────────┴──────────────── manor_cal ◄── ref, en, test, target ◄─┘
        └─► done
```

## 2. Results

RESULTS_TABLE

## 3. Pins

Every analog pin is referred to vss. The pins are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one domain for analog and logic |
| ibias | in | Bias current, 100 uA, sunk from vdd into the macro |
| vtune | in | Fine-tune voltage from the loop filter, 0.2 V to vdd - 0.2 V |
| ref | in | 40 MHz reference clock, CMOS levels |
| en | in | Low holds the VCO off and the logic in reset; a rising edge starts calibration |
| test | in | Count window of 4 reference cycles in place of 256 |
| target[10:0] | in | Target count, f_target / 10 MHz (950 for 9.5 GHz) |
| carp, carn | out | Differential carrier into the next divider's input load |
| div64 | out | Carrier divided by 64, CMOS levels |
| band[5:0] | out | Band code, a higher code is a higher frequency |
| done | out | Calibration finished; band is final and vtune reaches the varactor |

test and target are sampled together on the third reference edge after en
rises and are held for the whole search, so both must be stable from the
rising edge of en until 75 ns after it. A later change of either takes effect
at the next rising edge of en.

## 4. Sign-off

The project is judged by `signoff`, the sign-off command installed on this
machine (`signoff help` describes it). The project needs it and does not
reimplement any of its checks. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending with its reason. signoff/manor.toml lists
the leaf cells and the benches, and includes signoff/manor.limits.toml, the
locked limits of the specification.

## 5. Set-up and use

Two commands do all the set-up on a fresh machine of this kind. They need
ngspice 45, Icarus Verilog and signoff on the PATH, and install the rest.

```
make          # build the logic and gm/ID tables, run the whole circuit at typ
make check    # tests, then signoff run on each configuration in signoff/
```

`bash .ci/run` is what CI runs: it installs the Debian packages, runs
`make check`, prints signoff/pending and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

CPU_TIMES

## 6. Files

The files are arranged as the table below shows.

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit per leaf block; manor.spice wires them |
| rtl/ | Calibration logic (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post scripts |
| python/manor/ | Waveform reading, frequency, tank Q, Leeson and decision measurement |
| tests/ | pytest tests, Icarus testbench, test inputs in tests/cases/ |
| tools/gmid/ | gm/ID sweep deck and script; doc/gmid/ holds the generated tables |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Review findings and design failures |

## 7. References

MANOR's topology follows "Low phase noise wideband VCO for WLAN (65 nm CMOS,
bondwire inductor)", section 2 (NMOS-only core, 6-bit switched capacitor bank
with reverse-biased switches, accumulation-mode varactors). The kit's own
documents are the SG13G2 layout rules and process specification that come
with the kit.
