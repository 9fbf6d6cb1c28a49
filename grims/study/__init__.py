"""Studies: command benches that signoff runs at each corner, and the reports made from them."""
