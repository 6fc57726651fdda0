# Offset read during the decision

## What failed

With no mismatch, the offset bench reported 0.44 mV, while a clocked bench at typ resolved ±0.1 mV correctly. At the moment OUT rose, the bench read V(INP) = 0.44046 V and V(INN) = 0.44002 V, although the ramp sources were both within 0.05 mV of 0.44 V.

## Cause

The bench read the input at the time OUT crossed VDD/2, during evaluation. By then the integration nodes had swung by nearly VDD and kicked charge back through the gate-drain capacitance of the input pair into the 1 pF at each pin, and the 1 kOhm source had not yet restored it.

## Fix

Read the input 1 ns before the falling CLK edge of the deciding cycle, when the kickback of the previous cycle has settled through the source (a time constant of 1 ns against 500 ns of reset).

## Run

```
signoff sim signoff/wip_comp.toml offset --corner typ
```
