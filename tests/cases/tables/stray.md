# Stray end marker

<!-- end table -->

<!-- table: power -->
<!-- end table -->
