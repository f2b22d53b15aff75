# Datasheet test README

## Results

<!-- results: written by make datasheet from the sign-off run; do not edit -->
Figures written by hand.
<!-- end of results -->

## After
