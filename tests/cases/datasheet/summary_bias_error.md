
# CACE Summary for vco_core

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| bias_tt              | ngspice              | ibias_headroom       |             0.2 |          ​ |            ​ |          ​ |            ​ |          ​ |   Error ❗   |

