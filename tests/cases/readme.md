# Notes

Text above the table.

<!-- results begin -->
| old | table |
|---|---|
| a | b |

<!-- results end -->

Text below the table.
