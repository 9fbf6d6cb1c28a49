# grims12t_inv_1 with an unterminated string
kind = "combinational"
function = "Y = !A
sites = 3
