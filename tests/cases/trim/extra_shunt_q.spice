* 10 kohm across Q's inputs, about ten LSBs of trim at tt
xshunt inp_q inn_q 0 sky130_fd_pr__res_high_po w=2 l=60.3
