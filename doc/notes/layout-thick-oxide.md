# ThickGateOx slivers along the guard rings

The first DRC run of the drawn op-amp (`signoff run signoff/opamp_core.toml --only drc`) gave five TGO.f errors (ThickGateOx narrower than 0.86 um) along the tops of guard rings where no transistor lies close below. Magic derives ThickGateOx from each hv diffusion grown by 0.27 um, so a ring diffusion of the minimum 0.30 um became a 0.84 um stripe. The ring diffusion is now drawn 0.36 um wide, which gives a 0.90 um stripe, and the cells are DRC-clean.
