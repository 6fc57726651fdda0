# Termination shorted to the sampling unit in the first drawn core

## What failed

The first LVS run of the drawn core (`signoff extract signoff/cdac.toml`) reported the ports BP10 and BP11 shorted, and BN10 and BN11 as well. DRC was clean.

## Cause

The layout script picked the bus of each bit line by the test `bit >= 5`, meant to separate the MSB bits (5 to 10) from the LSB bits. The termination is bit 11, so its lines were taken up to the top buses, where bit 11 and bit 10 share the same track index and therefore the same bus.

## Fix

The MSB bits are now tested as `5 <= bit <= 10`, so the termination's lines run to the bottom buses with the other LSB bits. The next run of `signoff extract signoff/cdac.toml` matched uniquely.
