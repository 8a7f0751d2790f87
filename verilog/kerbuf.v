// Port stub of the kerbuf buffer amplifier macro, to be used as a blackbox.
(* blackbox *)
module kerbuf (
    inout  wire vdd,
    inout  wire vss,
    input  wire inp,
    input  wire inn,
    output wire out,
    input  wire trim3,     // static CMOS, code 8 untrimmed
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    output wire vbn,       // read in trim only, open in use
    input  wire gm_gate,   // tie to vss in use
    input  wire gm_drain   // tie to vss in use
);
endmodule
