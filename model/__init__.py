"""The channel's model: the .noise spectrum at the CSA output turned into the tester's S-curve.

loop.py     the closed loop from the amplifier's and the feedback's two-ports (design review R4)
noise.py    a seeded Gaussian time series with the .noise spectrum, and the ENC from that spectrum
disc.py     the discriminator: low-pass, trip point and delay, fitted to transistor transients
scurve.py   charge steps times injections through the discriminator, and the erf fit
decks.py    the bench's own ngspice decks (model/decks/), written into the run folder
spice.py    running ngspice and failing on any sign of a failed simulation
run.py      the command bench `model` (python3 -m model.run)
"""
