// A kit buffer drives lsup_x1, which drives a kit buffer.
module power_chain (in, out);
    input in;
    output out;
    wire a, y;

    sg13g2_buf_1 driver (.A(in), .X(a));
    lsup_x1 shifter (.A(a), .Y(y));
    sg13g2_buf_1 receiver (.A(y), .X(out));
endmodule
