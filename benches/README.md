# Benches

ngspice decks with a title line and their scripts, one bench of the plan at a time.

| bench | files | figures |
|---|---|---|
| noisepar | noisepar.py (command bench of signoff), noisepar.toml (bias and sweep), noisepar/ (decks) | noisepar.fmin_delta_db, noisepar.rn_delta_pct, noisepar.gopt_delta |
| mirror | mirror.sp (deck bench of signoff), its values in cells/mirror_params.spice, written from cells/primitives.toml | mirror.ratio_error_pct, mirror.ratio_deviation_pct |
| pair | pair.sp (deck bench of signoff) | pair.r_a_ohm, pair.r_b_ohm, pair.mismatch_pct |
| cap | cap.sp (deck bench of signoff) | cap.c_pf (at 1 GHz), cap.q_6ghz, both from the admittance into TOP with BOT and VSS on ground |
| dc | dc.sp (deck bench of signoff), written by write_dc.py from cells/lna.spice | dc.idd_ma (drawn from VDD), dc.vce_max_v (largest VCE of every npn13G2), dc.mos_vmax_v (largest voltage between any two of d, g, s and body of every sg13_lv device) |
| sp | sp.sp (deck bench of signoff) with sp_figures.py as its post script | sp.s11_max_db, sp.s21_min_db, sp.s12_max_db, sp.s22_max_db (worst point from 1 to 6 GHz), sp.mu_min (least Edwards-Sinsky mu from 0.1 to 20 GHz) |
| noise | noise.sp (deck bench of signoff) | noise.nf_max_db (worst point from 1 to 6 GHz, from a 50 ohm source at 290 K) |
| ip3 | ip3.sp (deck bench of signoff) with ip3_figures.py as its post script | ip3.iip3_min_dbm (least IIP3 of the tone pairs 1.0, 3.5 and 6.0 GHz, 10 MHz apart, from the lower of two levels, with the IM3 slope between them checked); every LNA simulation runs at reltol 1e-5 (signoff/lna.toml, [spice]), and tests/test_ip3_deck.py holds the deck to a cubic of known IIP3 there |
| startup | startup.sp (deck bench of signoff), written by write_startup.py from cells/lna.spice; trapezoidal integration, written out | startup.settle_error_pct (largest deviation of a branch current 20 us after a 10 ns and a 100 us VDD ramp from its op value), startup.mos_vmax_v (largest voltage between two terminals of every sg13_lv device over both ramps), startup.latch_error_pct (the same deviation 20 us after the release of every PMOS gate line held 1 us at VDD and at VDD - 1.5 V, 100 where a held line strays more than 50 mV from its level) |
| lead, lead_noise, lead_ip3 | lead.sp, lead_noise.sp, lead_ip3.sp (deck benches of signoff), written by write_lead.py from sp.sp, noise.sp and ip3.sp with 1 nH and 0.1 ohm on the VDD pin; post scripts as the plain benches | lead.s11_max_db, lead.s21_min_db, lead.mu_min, lead_noise.nf_max_db, lead_ip3.iip3_min_dbm |
| p1db | p1db.sp (deck bench of signoff) with p1db_figures.py as its post script | p1db.ip1db_min_dbm (least input 1 dB compression point of 1.0, 3.5 and 6.0 GHz) |
| mc_table | mc_table.py (own script, `make mc`), reads spec/values.csv of a Monte Carlo run | yield and worst sample of every row with samples, written into doc/lna.rst |
| attempt_summary | attempt_summary.py (own script, `make attempt`), reads the signoff sim folders of one sizing attempt | the worst figure of every binding row and where it fell; with `--devices` (`make attempt BENCHES=startup`) each lv MOS's largest voltage during the startup ramps |
| ground_lead | ground_lead.py (own script, `make ground-lead`), the sp bench with an inductance and 0.1 ohm between the LNA's VSS pin and ground | mu_min with 1 nH and the largest inductance that keeps mu >= 1 at five corners, vss_lead_max_ph |
| crossings | signoff/lna_crossings.toml (`make crossings`), the dc bench at the crossings cross_slow (lv MOS ss, npn13G2 wcs, rppd and cap_cmim bcs) and cross_fast (the opposite) with `signoff sim` | the own rows idd_crossings, vce_crossings and mos_v_crossings at 2.375 and 2.625 V and -40 and 85 C |
| on_blocks | on_blocks.py (own script, `make on-blocks`), writes build/onblocks/lna.spice, the schematic's top cell over the blocks' extracted netlists of the last signoff run of the LNA, and a dc deck of the supply alone, for `signoff sim -D cells=build/onblocks -D dc=build/onblocks/dc.sp` | none of its own; the benches' figures on the blocks' extraction |
| node_caps | node_caps.py (own script, `make node-caps`), reads the blocks' extracted netlists of the last signoff run of the LNA | the extracted capacitance of the input node (both plates of Cin and lna_q1's X1) and of Q1's collector node (lna_q1's and lna_follower's C1), to VSS and to other nets, beside the sizing model's plate capacitance |
| rppd_mismatch | rppd_mismatch.py (own script, not a signoff bench) | samples, mean_ohm, sigma_pct of one rppd segment over the kit's mismatch library |
| strip | strip.sp (deck bench of signoff), its length in cells/strip_params.spice; strip_z0.py (own script, `make strip-z0`) runs it on the extracted netlist of a signoff run; strip_field.py (own script, field solution of the cross-section) | strip.c_ff_per_um; c_ff_per_um, l_ph_per_um and z0_ohm of strip_z0.py; c_ff_per_um, l_ph_per_um, z0_ohm and er_eff of strip_field.py |

noisepar_report.py writes doc/noisepar.rst from the noisepar runs of a signoff run (`make noisepar-report`). The method and its checks are in doc/noise_engine.rst.

The LNA benches feed the cell between 50 ohm terminations, with RFIN and RFOUT at 0 V outside the cell's own coupling capacitors.

- The sp bench runs two sweeps. The band rows are read on a 10 MHz grid from 1 to 6 GHz that holds both edges. The stability row is read on 100 points a decade from 0.1 GHz, about 2.3 % apart, so that a dip of mu as narrow as a resonance with a Q of 20 is still sampled; the band points count for mu too. This sweep runs to 20.4 GHz because a decade grid from 0.1 GHz has no point at 20 GHz, and points above 20 GHz are left out. sp_figures.py reads sp_band.txt and sp_wide.txt from the run's folder and prints nothing but an error when a file is missing, short, unsorted or holds a value that is not a number.
- The noise bench holds the source resistor at 290 K with dtemp, set in the control section from the temperature of the run ($temp, from the .temp that signoff gives). A deck without a .temp prints no figure. NF is 10 log10 of the total output noise over the part due to the source resistor, on 101 points from 1 to 6 GHz, with a noiseless load.
- The dc bench must follow the netlist, so write_dc.py flattens the cell's own subcircuits and writes one probe block a device (`.venv/bin/python benches/write_dc.py`). `--check` compares the committed deck with the one written from the netlist and names the devices that differ. Nodes are named as ngspice names them (xdut.c1 at the top, xdut.xbuf.e2 one level down), and a kit device's terminals are the nets of its instance. The body of an lv NMOS is taken as VSS as well as the net drawn, because it sits in the substrate.
