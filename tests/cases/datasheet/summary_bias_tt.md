
# CACE Summary for vco_core

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| bands_tt             | ngspice              | coverage_low         |               ​ |          ​ |            ​ |          ​ |          4.5 |          ​ |   Skip 🟧    |
| bands_tt             | ngspice              | coverage_high        |               6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_tt             | ngspice              | overlap              |              10 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_tt             | ngspice              | spacing              |               ​ |          ​ |            ​ |          ​ |           25 |          ​ |   Skip 🟧    |
| bands_tt             | ngspice              | kvco                 |               ​ |          ​ |            ​ |          ​ |          400 |          ​ |   Skip 🟧    |
| bands_ss             | ngspice              | coverage_low         |               ​ |          ​ |            ​ |          ​ |          4.5 |          ​ |   Skip 🟧    |
| bands_ss             | ngspice              | coverage_high        |               6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_ss             | ngspice              | overlap              |              10 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_ss             | ngspice              | spacing              |               ​ |          ​ |            ​ |          ​ |           25 |          ​ |   Skip 🟧    |
| bands_ss             | ngspice              | kvco                 |               ​ |          ​ |            ​ |          ​ |          400 |          ​ |   Skip 🟧    |
| bands_ff             | ngspice              | coverage_low         |               ​ |          ​ |            ​ |          ​ |          4.5 |          ​ |   Skip 🟧    |
| bands_ff             | ngspice              | coverage_high        |               6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_ff             | ngspice              | overlap              |              10 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bands_ff             | ngspice              | spacing              |               ​ |          ​ |            ​ |          ​ |           25 |          ​ |   Skip 🟧    |
| bands_ff             | ngspice              | kvco                 |               ​ |          ​ |            ​ |          ​ |          400 |          ​ |   Skip 🟧    |
| startup_tt           | ngspice              | core_current         |               ​ |          ​ |            ​ |          ​ |            4 |          ​ |   Skip 🟧    |
| startup_tt           | ngspice              | startup              |             0.6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| startup_tt           | ngspice              | startup_gain         |               2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| startup_ss           | ngspice              | core_current         |               ​ |          ​ |            ​ |          ​ |            4 |          ​ |   Skip 🟧    |
| startup_ss           | ngspice              | startup              |             0.6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| startup_ss           | ngspice              | startup_gain         |               2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| startup_ff           | ngspice              | core_current         |               ​ |          ​ |            ​ |          ​ |            4 |          ​ |   Skip 🟧    |
| startup_ff           | ngspice              | startup              |             0.6 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| startup_ff           | ngspice              | startup_gain         |               2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bias_tt              | ngspice              | ibias_headroom       |             0.2 |   0.638224 |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| bias_ss              | ngspice              | ibias_headroom       |             0.2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| bias_ff              | ngspice              | ibias_headroom       |             0.2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| tuning_tt            | ngspice              | tuning_pole          |              50 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| tuning_ss            | ngspice              | tuning_pole          |              50 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |
| tuning_ff            | ngspice              | tuning_pole          |              50 |          ​ |            ​ |          ​ |            ​ |          ​ |   Skip 🟧    |

