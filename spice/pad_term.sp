* Pad and termination
.subckt pad_term pad vss
Cpad pad vss {200f*cscale} $ pad and ESD
Rterm pad vss {40*rscale} $ matches the 40 ohm channel
.ends pad_term
