
# CACE Summary for opamp_ifc

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| DC gain              | ngspice              | gain_db              |           65 dB |  73.978 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Unity-gain frequency | ngspice              | ugf                  |          10 MHz | 12.299 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Phase margin         | ngspice              | pm_deg               |          55 deg | 65.826 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Supply current       | ngspice              | idd                  |               ​ |          ​ |            ​ |          ​ |       200 uA |  81.843 uA |   Skip 🟧    |
| Cc                   | ngspice              | cc                   |               ​ |          ​ |            ​ |          ​ |         1 pF |   0.733 pF |   Pass ✅    |
| Reference after start-up over its operating point | ngspice              | ref_ratio            |            0.95 |   0.999999 |            ​ |          ​ |         1.05 |   0.999999 |   Pass ✅    |
| Sigma of the input offset | ngspice              | sigma_vos            |               ​ |          ​ |            ​ |          ​ |         2 mV |   1.792 mV |   Pass ✅    |
| Settling time        | ngspice              | settle               |               ​ |          ​ |            ​ |          ​ |       200 ns | 241.583 ns |   Pass ✅    |
| PSRR at 1 MHz        | ngspice              | psrr_db              |           40 dB |  35.444 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |   20000 um^2 |          ​ |   Skip 🟧    |

