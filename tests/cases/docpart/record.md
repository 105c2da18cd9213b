# Old record

Old generated text.

## Findings

A finding kept by hand.

