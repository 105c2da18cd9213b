# Envelope run stopped by a parameter in the sine

The envelope bench's sine got its mean from `.param vmean=1.5`, so that the efficiency sweep could move it. In the clean-clone sign-off run of commit 3a02a46 the slow corner's 10 ohm run stopped at 10.15 us with "timestep too small", and the stretch row efficiency_10ohm was not measured. The same deck was run twice by hand in that run's folder. As it stood it stopped at the same time, and with the mean written as 1.5 it ran to the end with 65.22%, the figure of earlier sign-off runs.

The value of the mean is the same in both, so only the solver's path differs. This is one more of the stops inside slow comparator decisions that the notes comparator-residual-hysteresis and comparator-bare-nets describe. The deck now has the number again, and the sweep's transistor checks replace the number in their copy of the deck.
