# Output common mode

The datasheet's port table holds OUTP and OUTN between VCC - 1.0 V and VCC - 0.73 V. The func bench takes the mean of (v(OUTP) + v(OUTN))/2 over the same four periods of f0/2 that give the selectivity, at the trimmed code and the corner's own temperature and supply, and prints its drop below VCC for each range (out_cm_drop_2m_v, out_cm_drop_20m_v). The tones are 0.3 mV, so the mean is the operating point's common mode, and no analysis is added. The rows out_cm_2m and out_cm_20m hold it to the window at the three corners.

Results from `signoff sim signoff/klobiquad.toml func --corner tt` and `--corner slow_cold,fast_hot` (samples 0), extracted core with the schematic bias and DAC, cells of commit 1d8783f:

| Corner | 2 MHz range | 20 MHz range |
|---|---|---|
| tt | VCC - 0.829 V | VCC - 0.828 V |
| slow_cold | VCC - 0.888 V | VCC - 0.886 V |
| fast_hot | VCC - 0.776 V | VCC - 0.775 V |

The output followers' VBE sets the drop, so the common mode comes closest to the upper limit when hot, 45 mV inside it at fast_hot.
