# Losses

Text before the table.

<!-- losses begin -->
A stale table.
<!-- losses end -->

<!-- sweep begin -->
Sweep text kept.
<!-- sweep end -->
