`timescale 1ns/10ps

// scalar ports in the order of the d_cosim instance in the adc bench
module correct_cosim (clk, rst_n, lo1, lo2, hi1, hi2, last, code0, code1, code2);
    input clk, rst_n, lo1, lo2, hi1, hi2, last;
    output code0, code1, code2;

    correct cells (
        .clk(clk),
        .rst_n(rst_n),
        .lo({lo2, lo1}),
        .hi({hi2, hi1}),
        .last(last),
        .code({code2, code1, code0})
    );
endmodule
