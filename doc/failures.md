# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulation unless an entry says otherwise.

## Bias (nahvel_bias)

- **Core current at a third of its target.** The first core (unit nfet W/L = 2, 20 kOhm) ran at
  3.3 uA instead of 10 uA. The beta multiplier's current goes as 1/(K' W/L R^2), so the unit
  device was made W/L = 1 and the resistor cut to about 12 kOhm.
- **vmid floated to 1.75 V with the bias disabled.** The divider was switched at both ends, so
  leakage pulled its middle up and charged the 2 pF filter of the icp_ref path. icp_ref then
  overshot to 9.5 uA for about 2 us after enable. Only the top of the divider is switched now,
  so vmid and the filter rest at 0 V.
- **vmid 2.5 mV low.** The top switch's on-resistance unbalanced the divider. A wider switch
  (W = 8 um) and a top resistor 0.5 um shorter restore vdd/2 within 0.1 mV.
- **A start-up check that could pass on a dead reference.** The bench compared the ramped copy
  with a steady copy, and 0/0 passed the 10% test when the steady copy never started. The bench
  now also requires the steady copy to run.
- **No follower headroom for icp_ref.** An NMOS follower cannot force vdd/2 across the resistor
  and still leave the mirror room at 1.71 V, so a PMOS pass device under the op amp forces it.
