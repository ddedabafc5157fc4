"""The pulse former's hand model: pure numpy/scipy, no simulator.

"The paper" below is the one whose pulse former (its Fig. 4) the specification takes: M. A. H. Ansari and C. L.
Law, "High Voltage High Efficiency UWB Pulse Generator for Precision Localization Wireless Sensor Network";
Section II.B (Pulse Former) gives relation (1), the efficiency formula (2) and Table II, Section III
(Simulations and Results) its pulse: 12.2 V peak to peak into 50 ohm, 0.85 ns FWHM, 25.7 dBm at 0.5 MHz PRF.

    synthesis   the four-tap waveform (Gaussian current impulses, half-tap inverted copies, centre-fed 100 ohm
                differential load with its output pole) in time and, in closed form, in frequency
    weights     the Gaussian weight solve, 5-bit quantisation, the paper's coupling-capacitor relation (1)
    figures     envelope FWHM, correlation to the Gaussian target, average PSD at a PRF, peak to peak, the
                paper's Vpp -> dBm convention and its efficiency formula (2)
    design      a hand design -> the four stretch figures, weight-error and corner sensitivity, and the
                proposed design

The proposed design (design.proposed_design): tap delay 250 ps (carrier 4.0 GHz), current impulse 100 ps FWHM,
output node 0.5 pF a side, codes (19, 31, 31, 19) for the paper's 0.85 ns Gaussian target (its Section III),
mirror ratio 150 (6.0 mA peak tap current from the 40 uA full scale) for 0.5 V differential peak to peak.
"""
