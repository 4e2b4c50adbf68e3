# Test datasheet

The idle currents come first.

<!-- table: power -->
| Block | tt |
|---|---|
| Old row | 1 |
<!-- end table -->

Prose between the tables stays.

<!-- table: comparator -->
<!-- end table -->

The last line stays too.
