# make quad on a fresh clone

## 1. Failure

`make quad` built only the schematic netlists before it ran the quad bench. Since the divider was drawn, signoff/cutlo.toml names its merged extracted netlist (build/extracted/div2_cml_merged.spice), which only `make extracted` writes. On a fresh clone of commit e55f3a6, after `make netlist`, `signoff sim signoff/cutlo.toml quad --corner tt` ended with all 30 samples failed: "there is no file build/extracted/div2_cml_merged.spice", and no row was measured. In the working tree the target passed, because the extracted netlist was already there.

## 2. Change

The target now depends on `extracted` as well as on `netlist`, so it draws, extracts and merges the divider first.
