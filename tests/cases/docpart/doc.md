# Document

Text above the part.

<!-- part begin -->
An old part.
<!-- part end -->

Text below the part.
