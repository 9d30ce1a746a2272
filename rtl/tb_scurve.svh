// Stand-in S-curve of the channel at tt, typed by hand from the schematic's figures: threshold about
// 1 fC (6240 e-), width about 175 e- rms. The model's generator will replace this file with the
// model's own figures. Included inside tb_tm_sequencer; the probability of a hit at charge q is
// 0.5 * (1 + erf((q - SCURVE_MID_E) / (sqrt(2) * SCURVE_WIDTH_E))).
localparam real SCURVE_MID_E   = 6240.0;    // 50 % point, electrons (1 fC)
localparam real SCURVE_WIDTH_E = 175.0;     // sigma of the S-curve, electrons rms
