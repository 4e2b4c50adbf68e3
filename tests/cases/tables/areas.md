# Test area table

The drawn blocks come first.

<!-- table: areas -->
| Block | Area (um2) |
|---|---|
| Old block | 1 |
<!-- end table -->

The last line stays.
