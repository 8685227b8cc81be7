* Pulkey ternary word bench harness
* Written by benches/make_benches.py; edit the script, not this file.

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* Periphery rail through the header, both stages on
xheader 0 0 vdd vddp header
vkey_sl0 p_key_sl0 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl0 p_key_sl0 0 0 vddl vddl key_sl0 sky130_fd_sc_hd__buf_2
vkey_slb0 p_key_slb0 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb0 p_key_slb0 0 0 vddl vddl key_slb0 sky130_fd_sc_hd__buf_2
vkey_sl1 p_key_sl1 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl1 p_key_sl1 0 0 vddl vddl key_sl1 sky130_fd_sc_hd__buf_2
vkey_slb1 p_key_slb1 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb1 p_key_slb1 0 0 vddl vddl key_slb1 sky130_fd_sc_hd__buf_2
vkey_sl2 p_key_sl2 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl2 p_key_sl2 0 0 vddl vddl key_sl2 sky130_fd_sc_hd__buf_2
vkey_slb2 p_key_slb2 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb2 p_key_slb2 0 0 vddl vddl key_slb2 sky130_fd_sc_hd__buf_2
vkey_sl3 p_key_sl3 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl3 p_key_sl3 0 0 vddl vddl key_sl3 sky130_fd_sc_hd__buf_2
vkey_slb3 p_key_slb3 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb3 p_key_slb3 0 0 vddl vddl key_slb3 sky130_fd_sc_hd__buf_2
vkey_sl4 p_key_sl4 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {1*vdd})
xdrive_key_sl4 p_key_sl4 0 0 vddl vddl key_sl4 sky130_fd_sc_hd__buf_2
vkey_slb4 p_key_slb4 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {1*vdd})
xdrive_key_slb4 p_key_slb4 0 0 vddl vddl key_slb4 sky130_fd_sc_hd__buf_2
vkey_sl5 p_key_sl5 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {1*vdd})
xdrive_key_sl5 p_key_sl5 0 0 vddl vddl key_sl5 sky130_fd_sc_hd__buf_2
vkey_slb5 p_key_slb5 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {1*vdd})
xdrive_key_slb5 p_key_slb5 0 0 vddl vddl key_slb5 sky130_fd_sc_hd__buf_2
vkey_sl6 p_key_sl6 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl6 p_key_sl6 0 0 vddl vddl key_sl6 sky130_fd_sc_hd__buf_2
vkey_slb6 p_key_slb6 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb6 p_key_slb6 0 0 vddl vddl key_slb6 sky130_fd_sc_hd__buf_2
vkey_sl7 p_key_sl7 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl7 p_key_sl7 0 0 vddl vddl key_sl7 sky130_fd_sc_hd__buf_2
vkey_slb7 p_key_slb7 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb7 p_key_slb7 0 0 vddl vddl key_slb7 sky130_fd_sc_hd__buf_2
vkey_sl8 p_key_sl8 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl8 p_key_sl8 0 0 vddl vddl key_sl8 sky130_fd_sc_hd__buf_2
vkey_slb8 p_key_slb8 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb8 p_key_slb8 0 0 vddl vddl key_slb8 sky130_fd_sc_hd__buf_2
vkey_sl9 p_key_sl9 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {1*vdd})
xdrive_key_sl9 p_key_sl9 0 0 vddl vddl key_sl9 sky130_fd_sc_hd__buf_2
vkey_slb9 p_key_slb9 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {1*vdd})
xdrive_key_slb9 p_key_slb9 0 0 vddl vddl key_slb9 sky130_fd_sc_hd__buf_2
vkey_sl10 p_key_sl10 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl10 p_key_sl10 0 0 vddl vddl key_sl10 sky130_fd_sc_hd__buf_2
vkey_slb10 p_key_slb10 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb10 p_key_slb10 0 0 vddl vddl key_slb10 sky130_fd_sc_hd__buf_2
vkey_sl11 p_key_sl11 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl11 p_key_sl11 0 0 vddl vddl key_sl11 sky130_fd_sc_hd__buf_2
vkey_slb11 p_key_slb11 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb11 p_key_slb11 0 0 vddl vddl key_slb11 sky130_fd_sc_hd__buf_2
vkey_sl12 p_key_sl12 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {1*vdd})
xdrive_key_sl12 p_key_sl12 0 0 vddl vddl key_sl12 sky130_fd_sc_hd__buf_2
vkey_slb12 p_key_slb12 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {1*vdd} 117n {1*vdd} 117.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {1*vdd})
xdrive_key_slb12 p_key_slb12 0 0 vddl vddl key_slb12 sky130_fd_sc_hd__buf_2
vkey_sl13 p_key_sl13 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl13 p_key_sl13 0 0 vddl vddl key_sl13 sky130_fd_sc_hd__buf_2
vkey_slb13 p_key_slb13 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb13 p_key_slb13 0 0 vddl vddl key_slb13 sky130_fd_sc_hd__buf_2
vkey_sl14 p_key_sl14 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl14 p_key_sl14 0 0 vddl vddl key_sl14 sky130_fd_sc_hd__buf_2
vkey_slb14 p_key_slb14 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb14 p_key_slb14 0 0 vddl vddl key_slb14 sky130_fd_sc_hd__buf_2
vkey_sl15 p_key_sl15 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 21n {1*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {1*vdd} 53n {1*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {1*vdd} 85n {1*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {1*vdd} 165n {1*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {1*vdd} 197n {1*vdd} 197.1n {0*vdd})
xdrive_key_sl15 p_key_sl15 0 0 vddl vddl key_sl15 sky130_fd_sc_hd__buf_2
vkey_slb15 p_key_slb15 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {1*vdd} 69n {1*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {1*vdd} 149n {1*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_key_slb15 p_key_slb15 0 0 vddl vddl key_slb15 sky130_fd_sc_hd__buf_2
vsen p_sen 0 pwl(0n 0 5n 0 5.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 32n {vdd} 32.1n 0 37n 0 37.1n {vdd} 48n {vdd} 48.1n 0 53n 0 53.1n {vdd} 64n {vdd} 64.1n 0 69n 0 69.1n {vdd} 80n {vdd} 80.1n 0 101n 0 101.1n {vdd} 112n {vdd} 112.1n 0 117n 0 117.1n {vdd} 128n {vdd} 128.1n 0 133n 0 133.1n {vdd} 144n {vdd} 144.1n 0 149n 0 149.1n {vdd} 160n {vdd} 160.1n 0 181n 0 181.1n {vdd} 192n {vdd} 192.1n 0 197n 0 197.1n {vdd} 208n {vdd} 208.1n 0)
xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
vcb p_cb 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 16n 0 16.1n {vdd} 21n {vdd} 21.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0 48n 0 48.1n {vdd} 53n {vdd} 53.1n 0 64n 0 64.1n {vdd} 69n {vdd} 69.1n 0 80n 0 80.1n {vdd} 101n {vdd} 101.1n 0 112n 0 112.1n {vdd} 117n {vdd} 117.1n 0 128n 0 128.1n {vdd} 133n {vdd} 133.1n 0 144n 0 144.1n {vdd} 149n {vdd} 149.1n 0 160n 0 160.1n {vdd} 181n {vdd} 181.1n 0 192n 0 192.1n {vdd} 197n {vdd} 197.1n 0 208n 0 208.1n {vdd})
xdrive_cb p_cb 0 0 vddl vddl cb sky130_fd_sc_hd__buf_2
vwen p_wen 0 pwl(0n 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 165n 0 165.1n {vdd} 180n {vdd} 180.1n 0)
xdrive_wen p_wen 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
vwl p_wl 0 pwl(0n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0)
xdrive_wl p_wl 0 0 vddl vddl wl sky130_fd_sc_hd__buf_2
vwdata0 p_wdata0 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata0 p_wdata0 0 0 vddl vddl wdata0 sky130_fd_sc_hd__buf_2
vwzero0 p_wzero0 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero0 p_wzero0 0 0 vddl vddl wzero0 sky130_fd_sc_hd__buf_2
vwdata1 p_wdata1 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata1 p_wdata1 0 0 vddl vddl wdata1 sky130_fd_sc_hd__buf_2
vwzero1 p_wzero1 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero1 p_wzero1 0 0 vddl vddl wzero1 sky130_fd_sc_hd__buf_2
vwdata2 p_wdata2 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata2 p_wdata2 0 0 vddl vddl wdata2 sky130_fd_sc_hd__buf_2
vwzero2 p_wzero2 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero2 p_wzero2 0 0 vddl vddl wzero2 sky130_fd_sc_hd__buf_2
vwdata3 p_wdata3 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata3 p_wdata3 0 0 vddl vddl wdata3 sky130_fd_sc_hd__buf_2
vwzero3 p_wzero3 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero3 p_wzero3 0 0 vddl vddl wzero3 sky130_fd_sc_hd__buf_2
vwdata4 p_wdata4 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata4 p_wdata4 0 0 vddl vddl wdata4 sky130_fd_sc_hd__buf_2
vwzero4 p_wzero4 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero4 p_wzero4 0 0 vddl vddl wzero4 sky130_fd_sc_hd__buf_2
vwdata5 p_wdata5 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata5 p_wdata5 0 0 vddl vddl wdata5 sky130_fd_sc_hd__buf_2
vwzero5 p_wzero5 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero5 p_wzero5 0 0 vddl vddl wzero5 sky130_fd_sc_hd__buf_2
vwdata6 p_wdata6 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata6 p_wdata6 0 0 vddl vddl wdata6 sky130_fd_sc_hd__buf_2
vwzero6 p_wzero6 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero6 p_wzero6 0 0 vddl vddl wzero6 sky130_fd_sc_hd__buf_2
vwdata7 p_wdata7 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata7 p_wdata7 0 0 vddl vddl wdata7 sky130_fd_sc_hd__buf_2
vwzero7 p_wzero7 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero7 p_wzero7 0 0 vddl vddl wzero7 sky130_fd_sc_hd__buf_2
vwdata8 p_wdata8 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata8 p_wdata8 0 0 vddl vddl wdata8 sky130_fd_sc_hd__buf_2
vwzero8 p_wzero8 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero8 p_wzero8 0 0 vddl vddl wzero8 sky130_fd_sc_hd__buf_2
vwdata9 p_wdata9 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata9 p_wdata9 0 0 vddl vddl wdata9 sky130_fd_sc_hd__buf_2
vwzero9 p_wzero9 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero9 p_wzero9 0 0 vddl vddl wzero9 sky130_fd_sc_hd__buf_2
vwdata10 p_wdata10 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata10 p_wdata10 0 0 vddl vddl wdata10 sky130_fd_sc_hd__buf_2
vwzero10 p_wzero10 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero10 p_wzero10 0 0 vddl vddl wzero10 sky130_fd_sc_hd__buf_2
vwdata11 p_wdata11 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata11 p_wdata11 0 0 vddl vddl wdata11 sky130_fd_sc_hd__buf_2
vwzero11 p_wzero11 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero11 p_wzero11 0 0 vddl vddl wzero11 sky130_fd_sc_hd__buf_2
vwdata12 p_wdata12 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata12 p_wdata12 0 0 vddl vddl wdata12 sky130_fd_sc_hd__buf_2
vwzero12 p_wzero12 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero12 p_wzero12 0 0 vddl vddl wzero12 sky130_fd_sc_hd__buf_2
vwdata13 p_wdata13 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata13 p_wdata13 0 0 vddl vddl wdata13 sky130_fd_sc_hd__buf_2
vwzero13 p_wzero13 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero13 p_wzero13 0 0 vddl vddl wzero13 sky130_fd_sc_hd__buf_2
vwdata14 p_wdata14 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata14 p_wdata14 0 0 vddl vddl wdata14 sky130_fd_sc_hd__buf_2
vwzero14 p_wzero14 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {1*vdd} 181n {1*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero14 p_wzero14 0 0 vddl vddl wzero14 sky130_fd_sc_hd__buf_2
vwdata15 p_wdata15 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 101n {0*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wdata15 p_wdata15 0 0 vddl vddl wdata15 sky130_fd_sc_hd__buf_2
vwzero15 p_wzero15 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 21n {0*vdd} 21.1n {0*vdd} 37n {0*vdd} 37.1n {0*vdd} 53n {0*vdd} 53.1n {0*vdd} 69n {0*vdd} 69.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 101n {1*vdd} 101.1n {0*vdd} 117n {0*vdd} 117.1n {0*vdd} 133n {0*vdd} 133.1n {0*vdd} 149n {0*vdd} 149.1n {0*vdd} 165n {0*vdd} 165.1n {0*vdd} 181n {0*vdd} 181.1n {0*vdd} 197n {0*vdd} 197.1n {0*vdd})
xdrive_wzero15 p_wzero15 0 0 vddl vddl wzero15 sky130_fd_sc_hd__buf_2
* Wordline driver and the write drivers of both pairs, with the rest of each line as a load
xwl wl wli vddp 0 wl_driver
cload_wl wli 0 13.8f
xwrite0 wdata0 wen bl0 blb0 vddp 0 write_driver
xwrite_zero0 wzero0 wen blzero0 blbzero0 vddp 0 write_driver
cload_bl0 bl0 0 25.8f
cload_blb0 blb0 0 25.8f
cload_blzero0 blzero0 0 25.8f
cload_blbzero0 blbzero0 0 25.8f
xwrite1 wdata1 wen bl1 blb1 vddp 0 write_driver
xwrite_zero1 wzero1 wen blzero1 blbzero1 vddp 0 write_driver
cload_bl1 bl1 0 25.8f
cload_blb1 blb1 0 25.8f
cload_blzero1 blzero1 0 25.8f
cload_blbzero1 blbzero1 0 25.8f
xwrite2 wdata2 wen bl2 blb2 vddp 0 write_driver
xwrite_zero2 wzero2 wen blzero2 blbzero2 vddp 0 write_driver
cload_bl2 bl2 0 25.8f
cload_blb2 blb2 0 25.8f
cload_blzero2 blzero2 0 25.8f
cload_blbzero2 blbzero2 0 25.8f
xwrite3 wdata3 wen bl3 blb3 vddp 0 write_driver
xwrite_zero3 wzero3 wen blzero3 blbzero3 vddp 0 write_driver
cload_bl3 bl3 0 25.8f
cload_blb3 blb3 0 25.8f
cload_blzero3 blzero3 0 25.8f
cload_blbzero3 blbzero3 0 25.8f
xwrite4 wdata4 wen bl4 blb4 vddp 0 write_driver
xwrite_zero4 wzero4 wen blzero4 blbzero4 vddp 0 write_driver
cload_bl4 bl4 0 25.8f
cload_blb4 blb4 0 25.8f
cload_blzero4 blzero4 0 25.8f
cload_blbzero4 blbzero4 0 25.8f
xwrite5 wdata5 wen bl5 blb5 vddp 0 write_driver
xwrite_zero5 wzero5 wen blzero5 blbzero5 vddp 0 write_driver
cload_bl5 bl5 0 25.8f
cload_blb5 blb5 0 25.8f
cload_blzero5 blzero5 0 25.8f
cload_blbzero5 blbzero5 0 25.8f
xwrite6 wdata6 wen bl6 blb6 vddp 0 write_driver
xwrite_zero6 wzero6 wen blzero6 blbzero6 vddp 0 write_driver
cload_bl6 bl6 0 25.8f
cload_blb6 blb6 0 25.8f
cload_blzero6 blzero6 0 25.8f
cload_blbzero6 blbzero6 0 25.8f
xwrite7 wdata7 wen bl7 blb7 vddp 0 write_driver
xwrite_zero7 wzero7 wen blzero7 blbzero7 vddp 0 write_driver
cload_bl7 bl7 0 25.8f
cload_blb7 blb7 0 25.8f
cload_blzero7 blzero7 0 25.8f
cload_blbzero7 blbzero7 0 25.8f
xwrite8 wdata8 wen bl8 blb8 vddp 0 write_driver
xwrite_zero8 wzero8 wen blzero8 blbzero8 vddp 0 write_driver
cload_bl8 bl8 0 25.8f
cload_blb8 blb8 0 25.8f
cload_blzero8 blzero8 0 25.8f
cload_blbzero8 blbzero8 0 25.8f
xwrite9 wdata9 wen bl9 blb9 vddp 0 write_driver
xwrite_zero9 wzero9 wen blzero9 blbzero9 vddp 0 write_driver
cload_bl9 bl9 0 25.8f
cload_blb9 blb9 0 25.8f
cload_blzero9 blzero9 0 25.8f
cload_blbzero9 blbzero9 0 25.8f
xwrite10 wdata10 wen bl10 blb10 vddp 0 write_driver
xwrite_zero10 wzero10 wen blzero10 blbzero10 vddp 0 write_driver
cload_bl10 bl10 0 25.8f
cload_blb10 blb10 0 25.8f
cload_blzero10 blzero10 0 25.8f
cload_blbzero10 blbzero10 0 25.8f
xwrite11 wdata11 wen bl11 blb11 vddp 0 write_driver
xwrite_zero11 wzero11 wen blzero11 blbzero11 vddp 0 write_driver
cload_bl11 bl11 0 25.8f
cload_blb11 blb11 0 25.8f
cload_blzero11 blzero11 0 25.8f
cload_blbzero11 blbzero11 0 25.8f
xwrite12 wdata12 wen bl12 blb12 vddp 0 write_driver
xwrite_zero12 wzero12 wen blzero12 blbzero12 vddp 0 write_driver
cload_bl12 bl12 0 25.8f
cload_blb12 blb12 0 25.8f
cload_blzero12 blzero12 0 25.8f
cload_blbzero12 blbzero12 0 25.8f
xwrite13 wdata13 wen bl13 blb13 vddp 0 write_driver
xwrite_zero13 wzero13 wen blzero13 blbzero13 vddp 0 write_driver
cload_bl13 bl13 0 25.8f
cload_blb13 blb13 0 25.8f
cload_blzero13 blzero13 0 25.8f
cload_blbzero13 blbzero13 0 25.8f
xwrite14 wdata14 wen bl14 blb14 vddp 0 write_driver
xwrite_zero14 wzero14 wen blzero14 blbzero14 vddp 0 write_driver
cload_bl14 bl14 0 25.8f
cload_blb14 blb14 0 25.8f
cload_blzero14 blzero14 0 25.8f
cload_blbzero14 blbzero14 0 25.8f
xwrite15 wdata15 wen bl15 blb15 vddp 0 write_driver
xwrite_zero15 wzero15 wen blzero15 blbzero15 vddp 0 write_driver
cload_bl15 bl15 0 25.8f
cload_blb15 blb15 0 25.8f
cload_blzero15 blzero15 0 25.8f
cload_blbzero15 blbzero15 0 25.8f
* Search lines of a masked key: until the driver has a mask pin, sl comes from one copy of
* sl_driver with its key high and slb from a second with its key low. Each copy's other line
* carries a column's load, so both copies drive and load as today's driver does.
xsl0 key_sl0 0 sl0 spare_slb0 vddp 0 sl_driver
xslb0 key_slb0 0 spare_sl0 slb0 vddp 0 sl_driver
cload_sl0 sl0 0 25.8f
cload_slb0 slb0 0 25.8f
cload_spare_sl0 spare_sl0 0 25.8f
cload_spare_slb0 spare_slb0 0 25.8f
xsl1 key_sl1 0 sl1 spare_slb1 vddp 0 sl_driver
xslb1 key_slb1 0 spare_sl1 slb1 vddp 0 sl_driver
cload_sl1 sl1 0 25.8f
cload_slb1 slb1 0 25.8f
cload_spare_sl1 spare_sl1 0 25.8f
cload_spare_slb1 spare_slb1 0 25.8f
xsl2 key_sl2 0 sl2 spare_slb2 vddp 0 sl_driver
xslb2 key_slb2 0 spare_sl2 slb2 vddp 0 sl_driver
cload_sl2 sl2 0 25.8f
cload_slb2 slb2 0 25.8f
cload_spare_sl2 spare_sl2 0 25.8f
cload_spare_slb2 spare_slb2 0 25.8f
xsl3 key_sl3 0 sl3 spare_slb3 vddp 0 sl_driver
xslb3 key_slb3 0 spare_sl3 slb3 vddp 0 sl_driver
cload_sl3 sl3 0 25.8f
cload_slb3 slb3 0 25.8f
cload_spare_sl3 spare_sl3 0 25.8f
cload_spare_slb3 spare_slb3 0 25.8f
xsl4 key_sl4 0 sl4 spare_slb4 vddp 0 sl_driver
xslb4 key_slb4 0 spare_sl4 slb4 vddp 0 sl_driver
cload_sl4 sl4 0 25.8f
cload_slb4 slb4 0 25.8f
cload_spare_sl4 spare_sl4 0 25.8f
cload_spare_slb4 spare_slb4 0 25.8f
xsl5 key_sl5 0 sl5 spare_slb5 vddp 0 sl_driver
xslb5 key_slb5 0 spare_sl5 slb5 vddp 0 sl_driver
cload_sl5 sl5 0 25.8f
cload_slb5 slb5 0 25.8f
cload_spare_sl5 spare_sl5 0 25.8f
cload_spare_slb5 spare_slb5 0 25.8f
xsl6 key_sl6 0 sl6 spare_slb6 vddp 0 sl_driver
xslb6 key_slb6 0 spare_sl6 slb6 vddp 0 sl_driver
cload_sl6 sl6 0 25.8f
cload_slb6 slb6 0 25.8f
cload_spare_sl6 spare_sl6 0 25.8f
cload_spare_slb6 spare_slb6 0 25.8f
xsl7 key_sl7 0 sl7 spare_slb7 vddp 0 sl_driver
xslb7 key_slb7 0 spare_sl7 slb7 vddp 0 sl_driver
cload_sl7 sl7 0 25.8f
cload_slb7 slb7 0 25.8f
cload_spare_sl7 spare_sl7 0 25.8f
cload_spare_slb7 spare_slb7 0 25.8f
xsl8 key_sl8 0 sl8 spare_slb8 vddp 0 sl_driver
xslb8 key_slb8 0 spare_sl8 slb8 vddp 0 sl_driver
cload_sl8 sl8 0 25.8f
cload_slb8 slb8 0 25.8f
cload_spare_sl8 spare_sl8 0 25.8f
cload_spare_slb8 spare_slb8 0 25.8f
xsl9 key_sl9 0 sl9 spare_slb9 vddp 0 sl_driver
xslb9 key_slb9 0 spare_sl9 slb9 vddp 0 sl_driver
cload_sl9 sl9 0 25.8f
cload_slb9 slb9 0 25.8f
cload_spare_sl9 spare_sl9 0 25.8f
cload_spare_slb9 spare_slb9 0 25.8f
xsl10 key_sl10 0 sl10 spare_slb10 vddp 0 sl_driver
xslb10 key_slb10 0 spare_sl10 slb10 vddp 0 sl_driver
cload_sl10 sl10 0 25.8f
cload_slb10 slb10 0 25.8f
cload_spare_sl10 spare_sl10 0 25.8f
cload_spare_slb10 spare_slb10 0 25.8f
xsl11 key_sl11 0 sl11 spare_slb11 vddp 0 sl_driver
xslb11 key_slb11 0 spare_sl11 slb11 vddp 0 sl_driver
cload_sl11 sl11 0 25.8f
cload_slb11 slb11 0 25.8f
cload_spare_sl11 spare_sl11 0 25.8f
cload_spare_slb11 spare_slb11 0 25.8f
xsl12 key_sl12 0 sl12 spare_slb12 vddp 0 sl_driver
xslb12 key_slb12 0 spare_sl12 slb12 vddp 0 sl_driver
cload_sl12 sl12 0 25.8f
cload_slb12 slb12 0 25.8f
cload_spare_sl12 spare_sl12 0 25.8f
cload_spare_slb12 spare_slb12 0 25.8f
xsl13 key_sl13 0 sl13 spare_slb13 vddp 0 sl_driver
xslb13 key_slb13 0 spare_sl13 slb13 vddp 0 sl_driver
cload_sl13 sl13 0 25.8f
cload_slb13 slb13 0 25.8f
cload_spare_sl13 spare_sl13 0 25.8f
cload_spare_slb13 spare_slb13 0 25.8f
xsl14 key_sl14 0 sl14 spare_slb14 vddp 0 sl_driver
xslb14 key_slb14 0 spare_sl14 slb14 vddp 0 sl_driver
cload_sl14 sl14 0 25.8f
cload_slb14 slb14 0 25.8f
cload_spare_sl14 spare_sl14 0 25.8f
cload_spare_slb14 spare_slb14 0 25.8f
xsl15 key_sl15 0 sl15 spare_slb15 vddp 0 sl_driver
xslb15 key_slb15 0 spare_sl15 slb15 vddp 0 sl_driver
cload_sl15 sl15 0 25.8f
cload_slb15 slb15 0 25.8f
cload_spare_sl15 spare_sl15 0 25.8f
cload_spare_slb15 spare_slb15 0 25.8f
* Timer column on the ternary replica row, and the chain-head buffer
xtimer sen 0 tl vddp 0 timer_driver
xtimer_buffer tl sen sen_d vddp 0 timer_buffer
cload_tl tl 0 12.7f
cload_head sen_d 0 49.1f
* Segment reset, with the other words' reset gates as a load
xcb cb sen_d cbi vdd 0 cb_driver
cload_cb cbi 0 301.4f
* Word, ternary replica and sense
* Supplies first: ngspice reads a node past the 100th of an instance line as a parameter where it can
xword vdd 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wli cbi sen_d match pulkey_ternary_word
xreplica tl cbi sen_d replica_done vdd 0 pulkey_ternary_replica
xsense match match_n vdd 0 match_sense
xsense_done replica_done done_sense vdd 0 done_sense
xdone_delay done_sense done_n vdd 0 done_delay
xload_match match_n 0 0 vddl vddl l_match sky130_fd_sc_hd__buf_1
* Capture the flag in a kit flop clocked by the inverted done_n, as the sequencer does
xstrobe done_n 0 0 vddl vddl strobe sky130_fd_sc_hd__inv_1
xcapture strobe match_n 0 0 vddl vddl captured sky130_fd_sc_hd__dfxtp_1
* Stored word, all either
.ic v(xword.xcell0.one)={1*vdd} v(xword.xcell0.oneb)={0*vdd} v(xword.xcell0.zero)={1*vdd} v(xword.xcell0.zerob)={0*vdd} v(xword.xcell1.one)={1*vdd} v(xword.xcell1.oneb)={0*vdd} v(xword.xcell1.zero)={1*vdd} v(xword.xcell1.zerob)={0*vdd}
.ic v(xword.xcell2.one)={1*vdd} v(xword.xcell2.oneb)={0*vdd} v(xword.xcell2.zero)={1*vdd} v(xword.xcell2.zerob)={0*vdd} v(xword.xcell3.one)={1*vdd} v(xword.xcell3.oneb)={0*vdd} v(xword.xcell3.zero)={1*vdd} v(xword.xcell3.zerob)={0*vdd}
.ic v(xword.xcell4.one)={1*vdd} v(xword.xcell4.oneb)={0*vdd} v(xword.xcell4.zero)={1*vdd} v(xword.xcell4.zerob)={0*vdd} v(xword.xcell5.one)={1*vdd} v(xword.xcell5.oneb)={0*vdd} v(xword.xcell5.zero)={1*vdd} v(xword.xcell5.zerob)={0*vdd}
.ic v(xword.xcell6.one)={1*vdd} v(xword.xcell6.oneb)={0*vdd} v(xword.xcell6.zero)={1*vdd} v(xword.xcell6.zerob)={0*vdd} v(xword.xcell7.one)={1*vdd} v(xword.xcell7.oneb)={0*vdd} v(xword.xcell7.zero)={1*vdd} v(xword.xcell7.zerob)={0*vdd}
.ic v(xword.xcell8.one)={1*vdd} v(xword.xcell8.oneb)={0*vdd} v(xword.xcell8.zero)={1*vdd} v(xword.xcell8.zerob)={0*vdd} v(xword.xcell9.one)={1*vdd} v(xword.xcell9.oneb)={0*vdd} v(xword.xcell9.zero)={1*vdd} v(xword.xcell9.zerob)={0*vdd}
.ic v(xword.xcell10.one)={1*vdd} v(xword.xcell10.oneb)={0*vdd} v(xword.xcell10.zero)={1*vdd} v(xword.xcell10.zerob)={0*vdd} v(xword.xcell11.one)={1*vdd} v(xword.xcell11.oneb)={0*vdd} v(xword.xcell11.zero)={1*vdd} v(xword.xcell11.zerob)={0*vdd}
.ic v(xword.xcell12.one)={1*vdd} v(xword.xcell12.oneb)={0*vdd} v(xword.xcell12.zero)={1*vdd} v(xword.xcell12.zerob)={0*vdd} v(xword.xcell13.one)={1*vdd} v(xword.xcell13.oneb)={0*vdd} v(xword.xcell13.zero)={1*vdd} v(xword.xcell13.zerob)={0*vdd}
.ic v(xword.xcell14.one)={1*vdd} v(xword.xcell14.oneb)={0*vdd} v(xword.xcell14.zero)={1*vdd} v(xword.xcell14.zerob)={0*vdd} v(xword.xcell15.one)={1*vdd} v(xword.xcell15.oneb)={0*vdd} v(xword.xcell15.zero)={1*vdd} v(xword.xcell15.zerob)={0*vdd}
.tran 50p 213n 0 50p
* search 1: key 0000 mask FFFF, match
.meas tran t_done1 when v(done_n)='vdd/2' fall=1
.meas tran flag1 find v(captured) at=20n
.meas tran t_match1 when v(match_n)='vdd/2' fall=1
* search 2: key 0000 mask 0000, match
.meas tran t_done2 when v(done_n)='vdd/2' fall=2
.meas tran flag2 find v(captured) at=36n
.meas tran t_match2 when v(match_n)='vdd/2' fall=2
* search 3: key 0000 mask FFFF, match
.meas tran t_done3 when v(done_n)='vdd/2' fall=3
.meas tran flag3 find v(captured) at=52n
.meas tran t_match3 when v(match_n)='vdd/2' fall=3
* search 4: key FFFF mask 0000, match
.meas tran t_done4 when v(done_n)='vdd/2' fall=4
.meas tran flag4 find v(captured) at=68n
.meas tran t_match4 when v(match_n)='vdd/2' fall=4
* search 5: key 0000 mask FFFF, match
.meas tran t_done5 when v(done_n)='vdd/2' fall=5
.meas tran flag5 find v(captured) at=84n
.meas tran t_match5 when v(match_n)='vdd/2' fall=5
* search 6: key 1235 mask 0000, match
.meas tran t_done6 when v(done_n)='vdd/2' fall=6
.meas tran flag6 find v(captured) at=116n
.meas tran t_match6 when v(match_n)='vdd/2' fall=6
* search 7: key 1220 mask 0000, mismatch
.meas tran t_done7 when v(done_n)='vdd/2' fall=7
.meas tran flag7 find v(captured) at=132n
* search 8: key 9230 mask 0000, mismatch
.meas tran t_done8 when v(done_n)='vdd/2' fall=8
.meas tran flag8 find v(captured) at=148n
* search 9: key 0000 mask FFFF, match
.meas tran t_done9 when v(done_n)='vdd/2' fall=9
.meas tran flag9 find v(captured) at=164n
.meas tran t_match7 when v(match_n)='vdd/2' fall=7
* search 10: key 0000 mask FFFF, mismatch
.meas tran t_done10 when v(done_n)='vdd/2' fall=10
.meas tran flag10 find v(captured) at=196n
* search 11: key 1230 mask 0000, mismatch
.meas tran t_done11 when v(done_n)='vdd/2' fall=11
.meas tran flag11 find v(captured) at=212n
.meas tran errors param='(flag1 > vdd/2 ? 1 : 0) + (t_done1 > 16n ? 1 : 0) + (flag2 > vdd/2 ? 1 : 0) + (t_done2 > 32n ? 1 : 0) + (flag3 > vdd/2 ? 1 : 0) + (t_done3 > 48n ? 1 : 0) + (flag4 > vdd/2 ? 1 : 0) + (t_done4 > 64n ? 1 : 0) + (flag5 > vdd/2 ? 1 : 0) + (t_done5 > 80n ? 1 : 0) + (flag6 > vdd/2 ? 1 : 0) + (t_done6 > 112n ? 1 : 0) + (flag7 < vdd/2 ? 1 : 0) + (t_done7 > 128n ? 1 : 0) + (flag8 < vdd/2 ? 1 : 0) + (t_done8 > 144n ? 1 : 0) + (flag9 > vdd/2 ? 1 : 0) + (t_done9 > 160n ? 1 : 0) + (flag10 < vdd/2 ? 1 : 0) + (t_done10 > 192n ? 1 : 0) + (flag11 < vdd/2 ? 1 : 0) + (t_done11 > 208n ? 1 : 0)'
.meas tran margin_either_masked_ns param='min(min((t_done1 - t_match1), (t_done3 - t_match3)), (t_done5 - t_match5))*1e9'
.meas tran margin_either_unmasked_ns param='min((t_done2 - t_match2), (t_done4 - t_match4))*1e9'
.meas tran margin_written_unmasked_ns param='(t_done6 - t_match6)*1e9'
.meas tran margin_written_masked_ns param='(t_done9 - t_match7)*1e9'
.meas tran margin_ns param='min(min(min(margin_either_masked_ns, margin_either_unmasked_ns), margin_written_unmasked_ns), margin_written_masked_ns)'
