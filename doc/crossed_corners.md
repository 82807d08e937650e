# Crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast transistors with a high supply and heat. The crossings below take the other combinations that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), the skewed processes sf and fs, and passives against transistors. `make crossed` runs the shortest bench of each block once at each crossing through `crossed/crossed.toml`, which CI does not run, and `tools/crossed_table.py` writes the table from that run. Rows there hold the same limits as the specification's and the project's own rows.

<!-- crossed-corner table: written by tools/crossed_table.py from the files of a signoff sim run -->
Not run yet.
<!-- end of results table -->
