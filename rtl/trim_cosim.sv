// Top for ngspice d_cosim: the trim behind one input and one output vector

`timescale 1ps / 1ps

module trim_cosim (
    input  logic [5:0] inputs,
    output logic [10:0] outputs
);

    // d_cosim lists the vector's most significant bit first
    trim pump_trim (
        .clk       (inputs[5]),
        .rst_n     (inputs[4]),
        .start     (inputs[3]),
        .compare   (inputs[2]),
        .watch_tap (inputs[1:0]),
        .force_pfd (outputs[10]),
        .trim_mode (outputs[9]),
        .tap       (outputs[8:7]),
        .code      (outputs[6:2]),
        .done      (outputs[1]),
        .fail      (outputs[0])
    );

endmodule
