# Design notes

Each design failure met so far, with its cause and fix, and the record of attempts on any limit still missed. Figures are from the schematic unless stated otherwise.

## Failures and fixes

### Bias: iref out of compliance at ss_cold
The iref disconnect switch was an nfet_01v8 (W=2) in series with a W=2 L=2 diode. At ss_cold its source sat near 0.9 V with 1.62 V on the gate, so it barely conducted, and the iref pin rose to 1.55 V, where the external pfet source leaves saturation. The switch is now a W=10 nfet_01v8_lvt and the diode a W=8 L=1 device, which puts iref at 0.71 V at ss_cold.

### Bias and mixer: pfet reference diodes too narrow
The 10 uA pfet diodes (W=4 L=2) needed 1.44 V of source-gate voltage at ss_cold, which left the nfet sinks of the bias cell 0.18 V and took them out of saturation. The diodes and the vcm source are now W=10 L=1, which leaves the sinks 0.38 V at ss_cold.

### TIA: input pair in triode
The pair had only 0.17 V across it, because the second-stage gate sat at the Vgs of an nfet_01v8 (0.74 V), and the DC gain was 39 dB. The second stage is now nfet_01v8_lvt and the pair has L=1.

### TIA: low pair V_DS at ff_hot
With the low lvt threshold at ff_hot the pair kept 0.24 V across it. Its body was moved to vdda, which raises the threshold.

### TIA: latched operating point at ss_cold
The operating point settled with bb and if at vdda, the pair cut off and the second stage off. Two 5 uA bleeds into the first-stage nodes remove that DC solution.

### TIA: CMFB pair starved at ss_cold
A W=2 L=3 CMFB pair starved its tail at ss_cold and bb fell to 0.21 V. The pair went back to W=4 L=2.

### TIA: phase margin at the low res and cap corners
With a 4.3 kohm nulling resistor the margins were 57 to 59 degrees at ss_hot and ff_hot. A 6.2 kohm resistor gives at least 63 degrees.
