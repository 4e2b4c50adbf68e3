# Unknown table

<!-- table: spectrum -->
<!-- end table -->
