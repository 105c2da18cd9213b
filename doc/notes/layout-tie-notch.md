# Metal2 notches at the ring ties

The same first DRC run gave 20 M2.b errors (Metal2 notch under 0.21 um), two at every ring tie. The tie's 0.30 um strap joined a 0.38 um via1 pad and, 0.06 um higher, the 0.38 um via2 pad of the supply track, which left 0.04 um steps facing each other. Every strap is now as wide as the via pads (0.38 um), and the notches are gone.
