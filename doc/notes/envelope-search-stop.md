# Envelope run stopped in the search and then hung

In the clean-clone `.ci/run` of commit 205ed0a, the envelope bench's typ mismatch sample 1 stopped at 7.81 us, inside the search, with "timestep too small" at reltol 1e-3. The deck then went on to `resume` for its stop, and a resume after a failed run starts the run again. The co-simulated logic cannot start twice ("This VVP simulation has already run and can not be reused"), and ngspice waited on a lock with no CPU time. It was still waiting 17 minutes later, when the run was stopped, and the sign-off would have waited for the bench's 60-minute limit.

The stop is the comparator's slow decision near a zero residual, the kind the offset bench met (see the notes on the comparator's bare nets and on the offset bench run time). The same deck, cut to end at 8.05 us, stopped at the same instant without KLU and ran through with it, so the solver's order alone decides whether a given sample stops.

Each phase of the envelope deck now checks that the run reached the phase's end before it resumes, and fails at once otherwise. The search, from 1.45 to 7.95 us, now runs at reltol 1e-4, as it does in the offset bench, and the switching before and in the window at 1e-3. Sample 1's deck then ran through with and without KLU. At typ the search costs about 25 s more than at 1e-3 (86 s against 61 s to 8.05 us, side by side).
