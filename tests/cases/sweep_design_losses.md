# Losses

Text before the loss table.

<!-- losses begin -->
| Loss | typ |
|---|---|
| inductor | 9.3 |
<!-- losses end -->

<!-- sweep begin -->
an old sweep section
<!-- sweep end -->

Text after both sections.
