Rows before and after the whole core was drawn
============= =================== ======================== ======================== ====

Each row's worst figure, the one nearest its limit over the configuration's corners, from
two clean-clone CI runs of 2026-12-25: before, with modin and ota1 drawn and the rest
schematic; after, with all nine cells drawn and the MN capacitor in the variant's stage 1.
The Sallen-Key keeps its own stage-1 network, trimbank and stage-2 passives as schematics in
both. A move is marked where it exceeds a tenth of the row's margin before.

``talmox`` and ``crossings`` (Sallen-Key):

============= =================== ======================== ======================== ====
Row           Limit               Before                   After                    Mark
============= =================== ======================== ======================== ====
gain_1k       38 to 42 dB         38.55 (slow_hot_high_rc) 38.55 (slow_hot_high_rc)
bp_centre     193.2 to 226.8 kHz  197.6 (slow_hot_high_rc) 197.6 (slow_hot_high_rc)
band_edge     at most 3 dB        1.345                    1.351
noise         at most 40 nV/rtHz  52.15 (pending)          52.27 (pending)
offset        within 100 uV       -0.367 to 0.274          -0.350 to 0.213
supply_shift  at most 40 uV       0.074                    0.573
pm_stage1     at least 50 deg     55.23                    55.24
pm_stage2     at least 50 deg     68.89                    67.98
pm_inverter   at least 50 deg     72.61 (fast_hot)         70.00 (fast_hot)         yes
model_gain    at most 0.5 dB      0.052                    0.045
============= =================== ======================== ======================== ====

``talmox_mfb`` and ``crossings_mfb`` (multiple-feedback variant):

============= =================== ======================== ======================== ====
Row           Limit               Before                   After                    Mark
============= =================== ======================== ======================== ====
gain_1k       38 to 42 dB         39.11 (slow_hot_low_rc)  39.52 (fast_hot_low_rc)  yes
bp_centre     193.2 to 226.8 kHz  200.4 (slow_hot_low_rc)  201.4 (fast_hot_low_rc)  yes
band_edge     at most 3 dB        1.406                    1.413
noise         at most 40 nV/rtHz  31.80                    31.89
offset        within 100 uV       -0.233 to 0.901          -0.363 to 0.967
supply_shift  at most 40 uV       0.118                    0.221
pm_stage1     at least 50 deg     57.05                    57.36
pm_stage2     at least 50 deg     66.83                    61.41 (slow_cold_low_rc) yes
pm_inverter   at least 50 deg     72.35                    69.69 (slow_hot_low_rc)  yes
model_gain    at most 0.5 dB      0.059                    0.050
============= =================== ======================== ======================== ====

trim_yield stays at 100%, supply_current at 66.15 uA (66.14 before) and function_tt within
0.12 dB. The cells' own configurations are new, and their rows are in the README.

Causes
------

pm_inverter fell by 2.5 to 3 deg in both variants. The inverter's arms are drawn as ten units
each, and the kit's rppd model, which lumps a resistor's body capacitance at its two ends,
then spreads it along the arm. The IN to M capacitance fell from 102 to 87 fF, and with the
wiring on M the cell's own run lost 2.2 deg at tt and fast_hot against its schematic.

pm_stage2 fell by 5.4 deg in the variant and by up to 0.9 deg in the Sallen-Key. Both use the
drawn ota2 (0.4 deg), and the variant's RF and RG are drawn in 13 and 8 units with about 10 fF
of wiring on RF's joints, which cost about 3 deg at 2.8 MHz in the cell's own run.

In the variant, ss with low rppd and cap_cmim now trims to code 11 where it trimmed to 12. The
drawn network adds plate capacitance to X, M and FB (254, 132 and 117 fF at code 0 against 30,
53 and 53 fF in the schematic), which lowers the typical part's centre by about 0.4%. At the
tester's condition the two codes had read within 1% of each other, and the lower one now wins
(103.08 against 102.31 at slow_cold_low_rc). One code moves the centre by about 3%, so at
slow_cold_low_rc and slow_hot_low_rc the centre rose by 6.6 and 6.3 kHz and the gain at
slow_hot_low_rc by 0.85 dB, towards the middle of both rows. The worst gain and centre are now
at fast_hot_low_rc, which keeps code 12.

The supply shift and offset moved by fractions of a microvolt. Their runs changed too: the
output is read as before, and the gain that divides it now comes from a second, faster run
(note on the charge tolerance).
