* Bench DRAM driver
.subckt dram_driver up dn pad
Bdrive 0 pad I=v(up)*({vddq}-v(pad))/({48*rscale}) - v(dn)*v(pad)/({40*rscale}) $ 48 ohm up, 40 ohm down, conductance follows up and dn
Cpad pad 0 {200f*cscale} $ DRAM pad and ESD
.ends dram_driver
