[IBIS Ver]      5.0
[File Name]     athwart_rx.ibs
[File Rev]      1.0
[Component]     athwart_rx
[Manufacturer]  athwart-lane
[Package]
| variable  typ       min       max
R_pkg       0         NA        NA
L_pkg       0nH       NA        NA
C_pkg       0pF       NA        NA
[Pin]  signal_name  model_name
rxp    rxp          athwart_rx_pad
rxn    rxn          athwart_rx_pad
vcc    vcc          POWER
gnd    gnd          GND
[Model]         athwart_rx_pad
Model_type      Input
Vinl = 2.086V
Vinh = 2.094V
C_comp      232.1fF   210.2fF   254.1fF
[Voltage Range]     2.5       2.375     2.625
[GND Clmap]
| voltage   I(typ)        I(min)        I(max)
-1.00     -1.5807e-02   -2.4239e-02   -1.0129e-02
-0.50     -1.7768e-03   -1.2946e-03   -2.5501e-03
0.00      1.2543e-06    2.1444e-06    1.0453e-06
2.00      7.1173e-03    5.1881e-03    1.0210e-02
4.00      1.4235e-02    1.0376e-02    2.0420e-02
[POWER Clamp]
| voltage   I(typ)        I(min)        I(max)
-1.00     3.1078e-02    3.2873e-02    3.3887e-02
-0.50     9.4832e-03    6.9876e-03    1.3394e-02
0.00      1.3632e-06    2.4528e-06    8.8840e-07
2.00      -3.6272e-02   -2.5781e-02   -5.2372e-02
4.00      -7.2558e-02   -5.1587e-02   -1.0475e-01
[Algorithmic Model]
Executable Linux_gcc_64 athwart_rx_x86_64.so athwart_rx.ami
[End Algorithmic Model]
[End]
