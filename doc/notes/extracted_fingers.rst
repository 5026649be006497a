Transients three times slower with the drawn blocks
===================================================

Once modin and ota1 were drawn, every bench of the chain simulated their extracted
netlists, and the runs slowed down by about three times. A trim evaluation took about 75 s
against 25 s from the schematics, the crossings configuration took 39 minutes on two
cores, and one offset sample with the extracted modin and ota1 took 5.3 minutes. CI's 30
minutes could not hold the four configurations.

Cause
-----

Magic writes every finger as a device of its own. ota1's schematic has 15 devices, with
the input pair as eight 12-finger instances; its extraction has 164, each with its own
PSP evaluation. The parasitic capacitors themselves cost little.

Fix
---

``layout/fingers.py`` merges fingers with the same gate, bulk, model and length between
the same two nets into one device with their summed width and junctions and ng set to
their count, and leaves every capacitor and resistor as Magic wrote it. ``make extract``
runs it on signoff's extraction of each drawn block, and ``signoff/library.toml`` gives
the merged netlists as the blocks' extracted views, which signoff matches against the
schematics before it simulates them. ota1 goes from 164 devices to 8, modin from 48 to 44.

The same trim transient at tt (code 7, 1 mV, 246 us) gave a gain of 103.299 with Magic's
netlists in 90 s, 103.298 with the merged ones in 33 s, and 103.256 from the schematics
in 37 s.

Merging puts the four pair instances on each side into one device, so a mismatch run draws
one sample for 48 fingers where the schematic draws four for 12 each. The spread of the
sum is the same, because the kit's mismatch scales with the square root of the area.
