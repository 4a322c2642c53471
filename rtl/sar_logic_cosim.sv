// Co-simulation view of sar_logic for ngspice's d_cosim, whose shim handles vectors of at most 31 bits.

module sar_logic_cosim (
    input  logic [10:0] inputs,         // {trim_value, trim_load, test, cmp_p, rst_n, clk}
    output logic [23:0] outputs_a,      // {dac_nb, dac_na, dac_pb, dac_pa, comp_clr, comp_enable, cal, sample}
    output logic [23:0] outputs_b       // {trim_word, cal_done, valid, code, trim_n, trim_p}
);

    sar_logic logic_core (
        .clk         (inputs[0]),
        .rst_n       (inputs[1]),
        .cmp_p       (inputs[2]),
        .test        (inputs[3]),
        .trim_load   (inputs[4]),
        .trim_value  (inputs[10:5]),
        .sample      (outputs_a[0]),
        .cal         (outputs_a[1]),
        .comp_enable (outputs_a[2]),
        .comp_clr    (outputs_a[3]),
        .dac_pa      (outputs_a[8:4]),
        .dac_pb      (outputs_a[13:9]),
        .dac_na      (outputs_a[18:14]),
        .dac_nb      (outputs_a[23:19]),
        .trim_p      (outputs_b[4:0]),
        .trim_n      (outputs_b[9:5]),
        .code        (outputs_b[15:10]),
        .valid       (outputs_b[16]),
        .cal_done    (outputs_b[17]),
        .trim_word   (outputs_b[23:18])
    );

endmodule
