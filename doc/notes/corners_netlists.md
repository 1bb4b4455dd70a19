# Corners table: netlists named in its heading

## 1. Failure

The heading of doc/corners.md said that every bench ran on the schematics. Since the quadrature divider was drawn, its [[cell]] in signoff/cutlo.toml and signoff/div2_cml.toml names its merged extracted netlist, and signoff sim simulates that netlist in the vco, vco_start, quad, loop, loop_start, model and div2 benches. The heading of doc/crossings.md had the same sentence.

## 2. Cause

scripts/corners.tcl wrote a fixed sentence, from before the divider had a layout.

## 3. Fix

scripts/corners.tcl reads the cells whose [[cell]] names an extracted netlist from the configurations it runs (and the files they include), and the heading names them. Known-answer and failure tests are in tests/corners.test.
