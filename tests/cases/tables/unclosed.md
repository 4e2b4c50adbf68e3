# Unclosed table

<!-- table: power -->
| Block | tt |

<!-- table: comparator -->
<!-- end table -->
