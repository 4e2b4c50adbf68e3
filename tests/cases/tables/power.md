# Power only

<!-- table: power -->
<!-- end table -->
