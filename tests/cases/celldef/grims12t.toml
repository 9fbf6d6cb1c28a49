# Sign-off configuration naming a cell with no definition
[library]
cells = ["grims12t_inv_1", "grims12t_nand2_1"]
