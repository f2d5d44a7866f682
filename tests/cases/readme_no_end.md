# Notes

Text above the table.

<!-- results begin -->
| old | table |
|---|---|
| a | b |


Text below the table.
