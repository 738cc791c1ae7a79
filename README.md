<!-- ---------------------------------------------------------------------------
  README.md    grillquad quadrature clock synthesizer
---------------------------------------------------------------------------- -->

# grillquad

grillquad is a 4.8 GHz quadrature clock synthesizer for the DRAM PHY of a
memory controller, built in SKY130 for 1.8 V ±5% and -40 to 105 °C. The I
output clocks the PHY and Q, a quarter cycle later, is its strobe. An
integer-N charge-pump PLL multiplies a 150 MHz reference by 32 around an LC
quadrature VCO. Each core's gain cell also draws current from the other
core's 90°-advanced outputs, with a W2/W1 ratio that cancels the gain cell's
delay, so the oscillation stays on the LC resonance (current-weight-average
phase adjusting, section 3.1 of *A Study of Phase-Adjusting Architectures for
Low-Phase-Noise Quadrature Voltage-Controlled Oscillators*).

## 1 Block diagram

```
 ref 150 MHz ─► pfd ─► cp ─► loop_filter ─► vctrl ─► qvco ═╦═ I ═► outbuf ─► clk_i
      │          ▲                                         ║
      │          │                                         ╚═ Q ═► outbuf ─► clk_q
      │          └── fb 150 MHz ◄── tspc ×4 ◄── cml_div2 ◄─ I     (Q: dummy cml_div2)
      │                              └─► tspc ─► tap75 75 MHz
      └─► tspc ─► clk75 75 MHz
 bias (beta multiplier) ─► qvco, cml_div2, outbuf, cp replica amplifier
```

Each leaf cell is an xschem schematic drawn from a device table in
`xschem/`, with the reason for every size beside the device. The levels above
the leaves are hand-written SPICE in `spice/`. The coil is a center-tapped
pi model with Q = 11 at 4.8 GHz, identical in both cores.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the tools of this machine's image: ngspice, xschem, the
SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

The main job locks the loop at the typical corner and prints its figures.

    make loop

The tests of the project's own measurement code pass with

    make test

`.ci/run` builds everything from source, runs the tests, runs `signoff run`
on each configuration in `signoff/` and prints `signoff/pending`.

## 4 Documents

The design review table is in `doc/design_review.rst` and the design
failures met, with cause and fix, are in `doc/design_notes.rst`.
