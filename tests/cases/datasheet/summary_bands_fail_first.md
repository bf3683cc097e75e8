
# CACE Summary for vco_core

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| bands_tt             | ngspice              | coverage_low         |               ​ |          ​ |            ​ |          ​ |          4.5 |        4.6 |   Fail ❌    |
| bands_tt             | ngspice              | coverage_high        |               6 |        6.1 |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |

