"""Block runs that preset and fit the loop at a corner."""
