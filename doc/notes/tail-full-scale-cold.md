# Tail full scale at ss_cold below the need

The first bias gave code 31 a full scale of 15.97 mA at tt but only 11.75 mA at ss_cold in tail_step (schematic), with the emitter node at 0.15 V. At the raised swing target of 0.65 V per side the core needs up to 12 mA a tail at tt and more at ss_cold, so the DAC railed there.

Cause. At a drain voltage of 0.12 to 0.15 V the minimum-length sg13_lv NMOS is in triode whatever its width, while the diode that sets vbn sits at about 0.6 V in saturation. A wider DAC raises the current at the cost of gate charge on vbn, which is what limits code-step settling.

Fix. The DAC is unchanged and vbn is raised instead. The vbn diode is narrowed from 67.6 um to 60 um (5 um fingers, as in the DAC) and its leg runs at 1.5 mA, so the diode's current density, and with it vbn, is higher at every corner. A narrower diode at 1 mA reached 18.3 mA at ss_cold but left the bit 3 step 1.05 % short after one cycle, and the 1.5 mA leg brings that back to 0.70 %.

Full scale and settling from tail_step (schematic) are listed below.

| Corner | full_scale_ma | tail_node_v | vbn_v | step_error_pct |
|---|---|---|---|---|
| tt | 26.51 | 0.272 | 0.603 | -0.38 |
| ss_cold | 19.10 | 0.123 | 0.665 | -0.70 |
| ff_hot | 33.85 | 0.438 | 0.531 | -0.30 |

The engine holds code 31 for eight cycles after reset, so at ff_hot each tail briefly carries about 34 mA.
