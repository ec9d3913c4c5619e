# Core operating points at slow_cold and fast_hot

The tables below were written by the optable bench (benches/optable.py), which ramps the supply from zero, runs the whole filter for 40 us at code 32 and then reads every device of the core with ngspice's show. They come from `signoff sim signoff/klobiquad.toml optable --corner slow_cold,fast_hot --schematic --samples 0` on the working tree of 2026-12-24 (commit ea59516, the cells committed here as 4ae4fda), schematic, so that the devices keep their schematic names. The same bench on the extracted core gave the same least margins to within 0.1 mV, since extraction adds only capacitance.

An npn counts as saturating once its base-collector junction is forward-biased by 0.4 V, so its margin is 0.4 V less VBC. A MOS's margin is VDS less VDSsat. The plan's headroom budgets are 0.35 V for every npn and 0.3 V for every sink, and a row marked short misses its budget.

| Least margin | slow_cold, 2 MHz | slow_cold, 20 MHz | fast_hot, 2 MHz | fast_hot, 20 MHz |
|---|---|---|---|---|
| npn (V, budget 0.35) | 0.304 | 0.351 | 0.274 | 0.348 |
| MOS (V, budget 0.3) | 0.585 | 0.331 | 0.402 | 0.323 |

The npn budget is missed by the gain pair (xgain.xq11a to xq12c). Its bases are node 1, one diode drop under VCC, and its collectors sit one cascode VBE under the cascode base, which is already 30 mV under VCC. On the 2 MHz range the diode loads carry a tenth of the current, so node 1 sits 60 to 70 mV higher and the pair is left 0.27 to 0.30 V from saturation. On the 20 MHz range it misses by 2 mV at fast_hot. This is listed in signoff/pending. The node 2 pmos loads, whose source-drain voltage is one VBE, keep 0.32 V or more over VDSsat at 85 C.

## slow_cold

### 2m range, -40 C, 3 V, code 32, end of a 40u run with a supply ramp

| Device | VBE or VGS (V) | VBC or VDS (V) | VDSsat (V) | current (uA) | margin (V) | budget (V) |
|---|---|---|---|---|---|---|
| q.xdut.xcore.xgain.xq11a.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq11b.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq11c.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq12a.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq12b.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq12c.qnpn13g2 | 0.794 | 0.096 |  | 46.2 | 0.304 short | 0.35 |
| q.xdut.xcore.xgain.xq13a.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq13b.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq13c.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14a.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14b.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14c.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xbiquad.xq2a.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2b.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2c.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2d.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2e.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2f.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2g.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xq2h.qnpn13g2 | 0.745 | 0.010 |  | 4.1 | 0.390 | 0.35 |
| q.xdut.xcore.xbiquad.xd1a.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1b.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1c.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1d.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1e.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1f.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1g.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1h.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2a.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2b.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2c.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2d.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2e.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2f.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2g.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2h.qnpn13g2 | 0.730 | 0.000 |  | 2.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq1.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq2.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq3.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq4.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq5.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq6.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq7.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq8.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq9.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq10.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq11.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq12.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq13.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq14.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq15.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq16.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq17.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq18.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq19.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq20.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq21.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq22.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xq3a.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3b.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3c.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3d.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3e.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3f.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3g.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3h.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3i.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xbiquad.xq3j.qnpn13g2 | 0.720 | -0.010 |  | 1.2 | 0.410 | 0.35 |
| q.xdut.xcore.xgain.xq15.qnpn13g2 | 0.836 | -0.044 |  | 35.9 | 0.444 | 0.35 |
| q.xdut.xcore.xgain.xq16.qnpn13g2 | 0.836 | -0.044 |  | 35.9 | 0.444 | 0.35 |
| q.xdut.xcore.xadder.xq3.qnpn13g2 | 0.793 | -0.047 |  | 43.6 | 0.447 | 0.35 |
| q.xdut.xcore.xadder.xq4.qnpn13g2 | 0.793 | -0.047 |  | 43.6 | 0.447 | 0.35 |
| q.xdut.xcore.xadder.xq1.qnpn13g2 | 0.793 | -0.108 |  | 43.7 | 0.508 | 0.35 |
| q.xdut.xcore.xadder.xq2.qnpn13g2 | 0.793 | -0.108 |  | 43.7 | 0.508 | 0.35 |
| q.xdut.xcore.xbiquad.xq1a.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1b.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1c.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1d.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1e.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1f.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1g.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1h.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1i.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| q.xdut.xcore.xbiquad.xq1j.qnpn13g2 | 0.730 | -0.111 |  | 2.0 | 0.511 | 0.35 |
| n.xdut.xcore.xmtc.nsg13_hv_nmos | 0.724 | 0.696 | 0.111 | 1.9 | 0.585 | 0.30 |
| n.xdut.xcore.xmb2.nsg13_hv_nmos | 0.724 | 0.724 | 0.111 | 1.9 | 0.613 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos | 0.815 | 0.740 | 0.098 | 12.1 | 0.642 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2.nsg13_hv_pmos | 0.815 | 0.740 | 0.098 | 12.1 | 0.642 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1c.nsg13_hv_pmos | 0.798 | 0.740 | 0.096 | 4.2 | 0.644 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2c.nsg13_hv_pmos | 0.798 | 0.740 | 0.096 | 4.2 | 0.644 | 0.30 |
| n.xdut.xcore.xbiquad.xmp3.nsg13_hv_pmos | 0.798 | 0.798 | 0.096 | 0.9 | 0.701 | 0.30 |
| n.xdut.xcore.xbiquad.xmp4.nsg13_hv_pmos | 0.815 | 0.815 | 0.098 | 1.0 | 0.717 | 0.30 |
| n.xdut.xcore.xmb1.nsg13_hv_nmos | 0.941 | 0.941 | 0.219 | 17.3 | 0.722 | 0.30 |
| n.xdut.xcore.xmta.nsg13_hv_nmos | 0.941 | 1.257 | 0.219 | 87.5 | 1.037 | 0.30 |
| n.xdut.xcore.xmt1a.nsg13_hv_nmos | 0.724 | 1.429 | 0.112 | 9.9 | 1.317 | 0.30 |
| n.xdut.xcore.xmt1b.nsg13_hv_nmos | 0.724 | 1.429 | 0.112 | 9.9 | 1.317 | 0.30 |
| n.xdut.xcore.xmt2.nsg13_hv_nmos | 0.724 | 1.525 | 0.112 | 32.8 | 1.413 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1a.nsg13_hv_nmos | 0.828 | 1.506 | 0.082 | 0.5 | 1.424 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1b.nsg13_hv_nmos | 0.828 | 1.506 | 0.082 | 0.5 | 1.424 | 0.30 |
| n.xdut.xcore.xmt3a.nsg13_hv_nmos | 0.724 | 1.540 | 0.112 | 6.0 | 1.428 | 0.30 |
| n.xdut.xcore.xmt3b.nsg13_hv_nmos | 0.724 | 1.540 | 0.112 | 6.0 | 1.428 | 0.30 |
| n.xdut.xcore.xmfp.nsg13_hv_nmos | 0.941 | 2.115 | 0.221 | 36.0 | 1.894 | 0.30 |
| n.xdut.xcore.xmfn.nsg13_hv_nmos | 0.941 | 2.115 | 0.221 | 36.0 | 1.894 | 0.30 |
| n.xdut.xcore.xmtf.nsg13_hv_nmos | 0.724 | 2.185 | 0.112 | 1.0 | 2.073 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2a.nsg13_hv_nmos | 0.843 | 2.304 | 0.085 | 0.5 | 2.219 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2b.nsg13_hv_nmos | 0.843 | 2.304 | 0.085 | 0.5 | 2.219 | 0.30 |
| n.xdut.xcore.xmcs.nsg13_hv_nmos | 0.941 | 2.968 | 0.222 | 9.2 | 2.747 | 0.30 |

### 20m range, -40 C, 3 V, code 32, end of a 40u run with a supply ramp

| Device | VBE or VGS (V) | VBC or VDS (V) | VDSsat (V) | current (uA) | margin (V) | budget (V) |
|---|---|---|---|---|---|---|
| q.xdut.xcore.xgain.xq11a.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| q.xdut.xcore.xgain.xq11b.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| q.xdut.xcore.xgain.xq11c.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| q.xdut.xcore.xgain.xq12a.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| q.xdut.xcore.xgain.xq12b.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| q.xdut.xcore.xgain.xq12c.qnpn13g2 | 0.794 | 0.049 |  | 46.2 | 0.351 | 0.35 |
| n.xdut.xcore.xmtc.nsg13_hv_nmos | 0.932 | 0.553 | 0.222 | 20.1 | 0.331 | 0.30 |
| q.xdut.xcore.xgain.xq13a.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq13b.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq13c.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14a.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14b.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xgain.xq14c.qnpn13g2 | 0.794 | 0.017 |  | 46.1 | 0.383 | 0.35 |
| q.xdut.xcore.xbiquad.xq3a.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3b.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3c.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3d.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3e.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3f.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3g.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3h.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3i.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xq3j.qnpn13g2 | 0.767 | 0.002 |  | 12.3 | 0.398 | 0.35 |
| q.xdut.xcore.xbiquad.xd1a.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1b.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1c.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1d.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1e.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1f.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1g.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1h.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2a.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2b.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2c.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2d.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2e.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2f.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2g.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2h.qnpn13g2 | 0.778 | 0.000 |  | 20.5 | 0.400 | 0.35 |
| q.xdut.xcore.xdq1.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq2.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq3.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq4.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq5.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq6.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq7.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq8.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq9.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq10.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq11.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq12.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq13.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq14.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq15.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq16.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq17.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq18.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq19.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq20.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq21.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq22.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xq2a.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2b.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2c.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2d.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2e.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2f.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2g.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xbiquad.xq2h.qnpn13g2 | 0.792 | -0.002 |  | 42.2 | 0.402 | 0.35 |
| q.xdut.xcore.xgain.xq15.qnpn13g2 | 0.836 | -0.044 |  | 35.9 | 0.444 | 0.35 |
| q.xdut.xcore.xgain.xq16.qnpn13g2 | 0.836 | -0.044 |  | 35.9 | 0.444 | 0.35 |
| q.xdut.xcore.xadder.xq3.qnpn13g2 | 0.793 | -0.047 |  | 43.8 | 0.447 | 0.35 |
| q.xdut.xcore.xadder.xq4.qnpn13g2 | 0.793 | -0.047 |  | 43.8 | 0.447 | 0.35 |
| q.xdut.xcore.xbiquad.xq1a.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1b.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1c.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1d.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1e.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1f.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1g.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1h.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1i.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xbiquad.xq1j.qnpn13g2 | 0.778 | -0.063 |  | 20.4 | 0.463 | 0.35 |
| q.xdut.xcore.xadder.xq1.qnpn13g2 | 0.793 | -0.108 |  | 43.7 | 0.508 | 0.35 |
| q.xdut.xcore.xadder.xq2.qnpn13g2 | 0.793 | -0.108 |  | 43.7 | 0.508 | 0.35 |
| n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos | 1.007 | 0.775 | 0.180 | 123.8 | 0.595 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2.nsg13_hv_pmos | 1.007 | 0.775 | 0.180 | 123.8 | 0.595 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1c.nsg13_hv_pmos | 0.987 | 0.775 | 0.176 | 45.1 | 0.599 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2c.nsg13_hv_pmos | 0.987 | 0.775 | 0.176 | 45.1 | 0.599 | 0.30 |
| n.xdut.xcore.xmb2.nsg13_hv_nmos | 0.932 | 0.932 | 0.223 | 20.3 | 0.710 | 0.30 |
| n.xdut.xcore.xmb1.nsg13_hv_nmos | 0.941 | 0.941 | 0.219 | 17.3 | 0.722 | 0.30 |
| n.xdut.xcore.xbiquad.xmp3.nsg13_hv_pmos | 0.987 | 0.987 | 0.177 | 10.1 | 0.810 | 0.30 |
| n.xdut.xcore.xbiquad.xmp4.nsg13_hv_pmos | 1.007 | 1.007 | 0.180 | 10.3 | 0.827 | 0.30 |
| n.xdut.xcore.xmta.nsg13_hv_nmos | 0.941 | 1.257 | 0.219 | 87.5 | 1.037 | 0.30 |
| n.xdut.xcore.xmt1a.nsg13_hv_nmos | 0.932 | 1.381 | 0.223 | 102.4 | 1.158 | 0.30 |
| n.xdut.xcore.xmt1b.nsg13_hv_nmos | 0.932 | 1.381 | 0.223 | 102.4 | 1.158 | 0.30 |
| n.xdut.xcore.xmt2.nsg13_hv_nmos | 0.932 | 1.430 | 0.223 | 338.1 | 1.207 | 0.30 |
| n.xdut.xcore.xmt3a.nsg13_hv_nmos | 0.932 | 1.457 | 0.223 | 61.5 | 1.234 | 0.30 |
| n.xdut.xcore.xmt3b.nsg13_hv_nmos | 0.932 | 1.457 | 0.223 | 61.5 | 1.234 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1a.nsg13_hv_nmos | 0.877 | 1.460 | 0.101 | 5.0 | 1.359 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1b.nsg13_hv_nmos | 0.877 | 1.460 | 0.101 | 5.0 | 1.359 | 0.30 |
| n.xdut.xcore.xmtf.nsg13_hv_nmos | 0.932 | 1.993 | 0.223 | 10.3 | 1.770 | 0.30 |
| n.xdut.xcore.xmfp.nsg13_hv_nmos | 0.941 | 2.115 | 0.221 | 36.0 | 1.894 | 0.30 |
| n.xdut.xcore.xmfn.nsg13_hv_nmos | 0.941 | 2.115 | 0.221 | 36.0 | 1.894 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2a.nsg13_hv_nmos | 0.904 | 2.447 | 0.116 | 5.0 | 2.331 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2b.nsg13_hv_nmos | 0.904 | 2.447 | 0.116 | 5.0 | 2.331 | 0.30 |
| n.xdut.xcore.xmcs.nsg13_hv_nmos | 0.941 | 2.968 | 0.222 | 9.2 | 2.747 | 0.30 |

## fast_hot

### 2m range, 85 C, 3.6 V, code 32, end of a 40u run with a supply ramp

| Device | VBE or VGS (V) | VBC or VDS (V) | VDSsat (V) | current (uA) | margin (V) | budget (V) |
|---|---|---|---|---|---|---|
| q.xdut.xcore.xgain.xq11a.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq11b.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq11c.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq12a.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq12b.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq12c.qnpn13g2 | 0.633 | 0.126 |  | 62.5 | 0.274 short | 0.35 |
| q.xdut.xcore.xgain.xq13a.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq13b.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq13c.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14a.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14b.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14c.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xbiquad.xq2a.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2b.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2c.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2d.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2e.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2f.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2g.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xq2h.qnpn13g2 | 0.567 | 0.013 |  | 7.8 | 0.387 | 0.35 |
| q.xdut.xcore.xbiquad.xd1a.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1b.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1c.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1d.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1e.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1f.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1g.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1h.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2a.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2b.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2c.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2d.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2e.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2f.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2g.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2h.qnpn13g2 | 0.544 | 0.000 |  | 3.8 | 0.400 | 0.35 |
| q.xdut.xcore.xdq1.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq2.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq3.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq4.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq5.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq6.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq7.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq8.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq9.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq10.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq11.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq12.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq13.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq14.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq15.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq16.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq17.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq18.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq19.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq20.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq21.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq22.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xq3a.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3b.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3c.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3d.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3e.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3f.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3g.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3h.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3i.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| q.xdut.xcore.xbiquad.xq3j.qnpn13g2 | 0.527 | -0.013 |  | 2.3 | 0.413 | 0.35 |
| n.xdut.xcore.xmb2.nsg13_hv_nmos | 0.568 | 0.568 | 0.166 | 3.6 | 0.402 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos | 0.616 | 0.557 | 0.153 | 23.0 | 0.403 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2.nsg13_hv_pmos | 0.616 | 0.557 | 0.153 | 23.0 | 0.403 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1c.nsg13_hv_pmos | 0.596 | 0.557 | 0.150 | 8.2 | 0.406 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2c.nsg13_hv_pmos | 0.596 | 0.557 | 0.150 | 8.2 | 0.406 | 0.30 |
| q.xdut.xcore.xgain.xq15.qnpn13g2 | 0.699 | -0.071 |  | 49.2 | 0.471 | 0.35 |
| q.xdut.xcore.xgain.xq16.qnpn13g2 | 0.699 | -0.071 |  | 49.2 | 0.471 | 0.35 |
| q.xdut.xcore.xadder.xq3.qnpn13g2 | 0.632 | -0.075 |  | 60.3 | 0.475 | 0.35 |
| q.xdut.xcore.xadder.xq4.qnpn13g2 | 0.632 | -0.075 |  | 60.3 | 0.475 | 0.35 |
| n.xdut.xcore.xbiquad.xmp3.nsg13_hv_pmos | 0.596 | 0.596 | 0.150 | 1.8 | 0.446 | 0.30 |
| n.xdut.xcore.xbiquad.xmp4.nsg13_hv_pmos | 0.616 | 0.616 | 0.153 | 1.9 | 0.463 | 0.30 |
| q.xdut.xcore.xbiquad.xq1a.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1b.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1c.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1d.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1e.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1f.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1g.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1h.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1i.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| q.xdut.xcore.xbiquad.xq1j.qnpn13g2 | 0.543 | -0.164 |  | 3.8 | 0.564 | 0.35 |
| n.xdut.xcore.xmb1.nsg13_hv_nmos | 0.835 | 0.835 | 0.290 | 23.4 | 0.544 | 0.30 |
| q.xdut.xcore.xadder.xq1.qnpn13g2 | 0.632 | -0.242 |  | 60.3 | 0.642 | 0.35 |
| q.xdut.xcore.xadder.xq2.qnpn13g2 | 0.632 | -0.242 |  | 60.3 | 0.642 | 0.35 |
| n.xdut.xcore.xbiquad.xmn1a.nsg13_hv_nmos | 0.837 | 1.351 | 0.126 | 0.9 | 1.226 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1b.nsg13_hv_nmos | 0.837 | 1.351 | 0.126 | 0.9 | 1.226 | 0.30 |
| n.xdut.xcore.xmtc.nsg13_hv_nmos | 0.568 | 1.653 | 0.166 | 3.7 | 1.486 | 0.30 |
| n.xdut.xcore.xmta.nsg13_hv_nmos | 0.835 | 2.018 | 0.292 | 120.7 | 1.726 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2a.nsg13_hv_nmos | 0.863 | 1.947 | 0.130 | 1.0 | 1.817 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2b.nsg13_hv_nmos | 0.863 | 1.947 | 0.130 | 1.0 | 1.817 | 0.30 |
| n.xdut.xcore.xmt1a.nsg13_hv_nmos | 0.568 | 2.349 | 0.167 | 18.9 | 2.183 | 0.30 |
| n.xdut.xcore.xmt1b.nsg13_hv_nmos | 0.568 | 2.349 | 0.167 | 18.9 | 2.183 | 0.30 |
| n.xdut.xcore.xmt2.nsg13_hv_nmos | 0.568 | 2.490 | 0.167 | 62.4 | 2.323 | 0.30 |
| n.xdut.xcore.xmt3a.nsg13_hv_nmos | 0.568 | 2.516 | 0.167 | 11.4 | 2.349 | 0.30 |
| n.xdut.xcore.xmt3b.nsg13_hv_nmos | 0.568 | 2.516 | 0.167 | 11.4 | 2.349 | 0.30 |
| n.xdut.xcore.xmfp.nsg13_hv_nmos | 0.835 | 2.825 | 0.293 | 49.1 | 2.532 | 0.30 |
| n.xdut.xcore.xmfn.nsg13_hv_nmos | 0.835 | 2.825 | 0.293 | 49.1 | 2.532 | 0.30 |
| n.xdut.xcore.xmtf.nsg13_hv_nmos | 0.568 | 2.984 | 0.167 | 1.9 | 2.817 | 0.30 |
| n.xdut.xcore.xmcs.nsg13_hv_nmos | 0.835 | 3.564 | 0.293 | 12.4 | 3.271 | 0.30 |

### 20m range, 85 C, 3.6 V, code 32, end of a 40u run with a supply ramp

| Device | VBE or VGS (V) | VBC or VDS (V) | VDSsat (V) | current (uA) | margin (V) | budget (V) |
|---|---|---|---|---|---|---|
| q.xdut.xcore.xgain.xq11a.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq11b.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq11c.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq12a.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq12b.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq12c.qnpn13g2 | 0.633 | 0.052 |  | 62.5 | 0.348 short | 0.35 |
| q.xdut.xcore.xgain.xq13a.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq13b.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq13c.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14a.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14b.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| q.xdut.xcore.xgain.xq14c.qnpn13g2 | 0.633 | 0.040 |  | 62.4 | 0.360 | 0.35 |
| n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos | 0.930 | 0.614 | 0.291 | 232.9 | 0.323 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2.nsg13_hv_pmos | 0.930 | 0.614 | 0.291 | 232.9 | 0.323 | 0.30 |
| n.xdut.xcore.xbiquad.xmp1c.nsg13_hv_pmos | 0.903 | 0.614 | 0.283 | 86.9 | 0.331 | 0.30 |
| n.xdut.xcore.xbiquad.xmp2c.nsg13_hv_pmos | 0.903 | 0.614 | 0.283 | 86.9 | 0.331 | 0.30 |
| q.xdut.xcore.xbiquad.xq3a.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3b.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3c.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3d.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3e.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3f.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3g.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3h.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3i.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xq3j.qnpn13g2 | 0.601 | 0.004 |  | 23.3 | 0.396 | 0.35 |
| q.xdut.xcore.xbiquad.xd1a.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1b.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1c.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1d.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1e.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1f.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1g.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd1h.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2a.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2b.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2c.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2d.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2e.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2f.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2g.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xd2h.qnpn13g2 | 0.618 | 0.000 |  | 38.8 | 0.400 | 0.35 |
| q.xdut.xcore.xdq1.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq2.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq3.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq4.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq5.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq6.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq7.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq8.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq9.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq10.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq11.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq12.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq13.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq14.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq15.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq16.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq17.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq18.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq19.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq20.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq21.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xdq22.qnpn13g2 | -0.000 | -0.000 |  | 0.0 | 0.400 | 0.35 |
| q.xdut.xcore.xbiquad.xq2a.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2b.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2c.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2d.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2e.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2f.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2g.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xbiquad.xq2h.qnpn13g2 | 0.641 | -0.003 |  | 79.9 | 0.403 | 0.35 |
| q.xdut.xcore.xgain.xq15.qnpn13g2 | 0.699 | -0.071 |  | 49.2 | 0.471 | 0.35 |
| q.xdut.xcore.xgain.xq16.qnpn13g2 | 0.699 | -0.071 |  | 49.2 | 0.471 | 0.35 |
| q.xdut.xcore.xadder.xq3.qnpn13g2 | 0.632 | -0.075 |  | 60.4 | 0.475 | 0.35 |
| q.xdut.xcore.xadder.xq4.qnpn13g2 | 0.632 | -0.075 |  | 60.4 | 0.475 | 0.35 |
| q.xdut.xcore.xbiquad.xq1a.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1b.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1c.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1d.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1e.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1f.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1g.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1h.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1i.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| q.xdut.xcore.xbiquad.xq1j.qnpn13g2 | 0.618 | -0.089 |  | 38.7 | 0.489 | 0.35 |
| n.xdut.xcore.xmb1.nsg13_hv_nmos | 0.835 | 0.835 | 0.290 | 23.4 | 0.544 | 0.30 |
| n.xdut.xcore.xmb2.nsg13_hv_nmos | 0.880 | 0.880 | 0.328 | 38.1 | 0.552 | 0.30 |
| q.xdut.xcore.xadder.xq1.qnpn13g2 | 0.632 | -0.242 |  | 60.3 | 0.642 | 0.35 |
| q.xdut.xcore.xadder.xq2.qnpn13g2 | 0.632 | -0.242 |  | 60.3 | 0.642 | 0.35 |
| n.xdut.xcore.xbiquad.xmp3.nsg13_hv_pmos | 0.903 | 0.903 | 0.283 | 19.4 | 0.620 | 0.30 |
| n.xdut.xcore.xbiquad.xmp4.nsg13_hv_pmos | 0.930 | 0.930 | 0.291 | 19.5 | 0.639 | 0.30 |
| n.xdut.xcore.xmtc.nsg13_hv_nmos | 0.880 | 1.423 | 0.328 | 38.4 | 1.096 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1a.nsg13_hv_nmos | 0.918 | 1.273 | 0.157 | 9.7 | 1.116 | 0.30 |
| n.xdut.xcore.xbiquad.xmn1b.nsg13_hv_nmos | 0.918 | 1.273 | 0.157 | 9.7 | 1.116 | 0.30 |
| n.xdut.xcore.xmta.nsg13_hv_nmos | 0.835 | 2.018 | 0.292 | 120.7 | 1.726 | 0.30 |
| n.xdut.xcore.xmt1a.nsg13_hv_nmos | 0.880 | 2.275 | 0.328 | 193.8 | 1.947 | 0.30 |
| n.xdut.xcore.xmt1b.nsg13_hv_nmos | 0.880 | 2.275 | 0.328 | 193.8 | 1.947 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2a.nsg13_hv_nmos | 0.961 | 2.176 | 0.179 | 9.5 | 1.997 | 0.30 |
| n.xdut.xcore.xbiquad.xmn2b.nsg13_hv_nmos | 0.961 | 2.176 | 0.179 | 9.5 | 1.997 | 0.30 |
| n.xdut.xcore.xmt2.nsg13_hv_nmos | 0.880 | 2.341 | 0.328 | 639.9 | 2.013 | 0.30 |
| n.xdut.xcore.xmt3a.nsg13_hv_nmos | 0.880 | 2.385 | 0.328 | 116.4 | 2.056 | 0.30 |
| n.xdut.xcore.xmt3b.nsg13_hv_nmos | 0.880 | 2.385 | 0.328 | 116.4 | 2.056 | 0.30 |
| n.xdut.xcore.xmtf.nsg13_hv_nmos | 0.880 | 2.670 | 0.328 | 19.4 | 2.342 | 0.30 |
| n.xdut.xcore.xmfp.nsg13_hv_nmos | 0.835 | 2.825 | 0.293 | 49.1 | 2.532 | 0.30 |
| n.xdut.xcore.xmfn.nsg13_hv_nmos | 0.835 | 2.825 | 0.293 | 49.1 | 2.532 | 0.30 |
| n.xdut.xcore.xmcs.nsg13_hv_nmos | 0.835 | 3.564 | 0.293 | 12.4 | 3.271 | 0.30 |

