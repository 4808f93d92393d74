# rrio_amp: milestone 1 - specification confirmed by hand analysis, then frozen

Written by `urvik milestone rrio_amp` on 2026-12-16 from `spec.yaml` and the hand analysis over tt_m40C_3v3, tt_27C_3v3, tt_125C_3v3, ss_m40C_3v3, ss_27C_3v3, ss_125C_3v3, ff_m40C_3v3, ff_27C_3v3, ff_125C_3v3 (`hand_report.md`). From here on the table is frozen: `make test` fails if a row below is missing from spec.yaml or its brief figure or limit differs.

| row | brief figure | hand analysis (worst, corner) | limit | unit | decision | reason |
|---|---|---|---|---|---|---|
| dc_gain_db | >= 80 | 119.3 (ff_125C_3v3) | >= 80 | dB | confirmed | hand analysis meets the brief's figure: margin +39.3 dB |
| ugb_mhz | >= 10 | 16.234 (ss_125C_3v3) | >= 10 | MHz | confirmed | hand analysis meets the brief's figure: margin +6.23 MHz |
| pm_deg | >= 60 | 76.791 (ss_125C_3v3) | >= 60 | deg | confirmed | hand analysis meets the brief's figure: margin +16.8 deg |
| iq_ua | <= 150 | 118.0 (-) | <= 150 | uA | confirmed | hand analysis meets the brief's figure: margin +32 uA |
| t_enable_settled_us | <= 2 | 1.172 (ss_m40C_3v3) | <= 2 | us | confirmed | hand analysis meets the brief's figure: margin +0.828 us |
| swing_pct_vdd | >= 90 | 90.851 (tt_125C_3v3) | >= 90 | %VDD | confirmed | hand analysis meets the brief's figure: margin +0.851 %VDD |
| offset_3sigma_mv | <= 5 | 3.73 (ff_125C_3v3) | <= 5 | mV | confirmed | hand analysis meets the brief's figure: margin +1.27 mV |
| idis_27c_na | <= 50 | 0.015 (tt_27C_3v3) | <= 50 | nA | confirmed | hand analysis meets the brief's figure: margin +50 nA |
| area_mm2 | <= 0.03 | 0.023 (-) | <= 0.03 | mm2 | confirmed | hand analysis meets the brief's figure: margin +0.00737 mm2 |
| ugb_cm_ends_mhz | - | 7.034 (ff_125C_3v3) | >= 6 | MHz | added | At the range ends one pair carries the input alone, so gm and the UGB halve (no gm control in the topology of Fig. 1 of 'A Rail-to-Rail Input/Output Amplifier Using Common-Gate Frequency Compensation'). Hand analysis: 7.0 MHz worst (ff, 125 C) against 16 MHz at mid-range; the limit leaves ~15 % below the hand figure for the model's gm spread. |
| gain_margin_db | - | 18.846 (ss_125C_3v3) | >= 10 | dB | added | Customary floor for a buffer whose load may vary; hand analysis of the three-pole loop (C1, Cx, folding node) gives more. |
| sr_v_per_us | - | 6.115 (tt_m40C_3v3) | >= 3.3 | V/us | added | Needed, not just achieved: a 1.65 V step must slew within 0.5 us, a quarter of the 2 us enable-to-settled budget. Hand analysis (one pair's tail current into Cc) gives about twice that. |
| thd_db | - | -83.111 (ss_125C_3v3) [thd_10k_db] | <= -54 | dB | added | Half an LSB of the 8-bit ADC this amplifier buffers: 20 log10(0.5/256) = -54 dB. The reference measured -51.6 dB with 150 pF; hand analysis (loop gain at 10 kHz over an assumed 10 % open-loop distortion) gives far better. |
| noise_10k_nv_rthz | - | 53.506 (ff_125C_3v3) [noise_white_nv_rthz] | <= 150 | nV/rtHz | added | Hand analysis gives the white floor (pairs plus folding sources); an input nfet's flicker noise equals its white noise near 10 kHz in the kit's models (single-device ngspice noise run), so about 2x the white floor is expected. The reference reports 32.5 nV/rtHz at 10 kHz with five times our input current. |
| noise_int_uv | - | 270.2 (ff_125C_3v3) | <= 1290 | uVrms | added | A tenth of the 8-bit LSB at 3.3 V (12.9 mV / 10). Hand analysis: white floor over the buffer's noise bandwidth, well below. |
| psrr_dc_db | - | - | >= 60 | dB | added | 100 mV of supply ripple must move the output by less than a tenth of an LSB (1.29 mV): 38 dB; 60 dB leaves room for supply steps of a duty-cycled system. First-order hand bound is the loop gain (> 100 dB). |
| psrr_100k_db | - | 43.111 (ss_125C_3v3) [loop_gain_100k_db] | >= 30 | dB | added | Bounded by the loop gain at 100 kHz (hand: about 43 dB worst); 30 dB keeps the 38 dB-at-DC argument within a few dB at the clock's harmonics. |
| cmrr_dc_db | - | - | >= 60 | dB | added | A full-range common-mode change (3.3 V) must move the input-referred offset by less than a quarter LSB (3.2 mV): 60 dB. Small signal at mid-range; across the pairs hand-over the 3 sigma offset difference of the two pairs limits the large-signal CMRR to about 50 dB (hand: cmrr_range_db), which the common-mode sweep reports. |
| cmrr_100k_db | - | 43.111 (ss_125C_3v3) [loop_gain_100k_db] | >= 30 | dB | added | As psrr_100k_db: bounded by the loop gain at 100 kHz. |
| icmr_pct_vdd | - | 0.508 (ss_m40C_3v3) [icmr_overlap_v] | >= 100 | %VDD | added | Rail-to-rail input is the block's purpose. Hand analysis: both pairs conduct together over a positive overlap at VDD = 3.0 V at every corner (eq. 1 minimum supply below 3.0 V), so the pairs cover VSS to VDD. |

## Figures behind the decisions

- `vsup_min_v` = 2.492 V worst (ss_m40C_3v3): eq. (1) minimum supply |VGSP| + VGSN + 2 VDSAT.
- `icmr_overlap_v` = 0.508 V worst (ss_m40C_3v3): input range where both pairs conduct, at VDD 3.0 V (> 0: rail to rail).
- `pm_eq_deg` = 108.4 deg worst (ff_m40C_3v3): phase margin from eqs. (5)-(7) only.
- `cmrr_range_db` = 55.232 dB worst (ff_125C_3v3): CMRR over the rail-to-rail range from the pairs' 3 sigma offset difference.
- `ugb_eq_mhz` = 14.329 MHz worst (ss_125C_3v3): gm_in / (2 pi Cc).
