# Open substrate under the trim DAC

The trim DAC holds only PMOS, so its first layout tied its vss port to nothing and left the substrate open, which LVS accepted because the schematic's vss is unconnected too. A p+ tap ring is now drawn below the left channel of both cells and joined to the vss trunk through stacked vias. Its first version filled the ring with Metal1 to its sides and gave M1.b and M1.e errors (0.12 um spacing) in the DRC run of both cells, and the fill now stops 0.2 um short of the ring's sides.
