noise: equivalent noise charge at 1 pF and 1 nA from .noise at the CSA output
* The operating point from the benches' starting points (benches/nodeset.spice): the bias at rest.
.include noise_enc.spice
