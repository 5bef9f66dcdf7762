// Headroom trip-point search

`timescale 1ns / 1ps

module haztrip_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    // force is a reserved word, so the port is an escaped identifier
    // and is connected as .\force (net) with a space before the bracket.
    input  logic       \force ,
    input  logic [3:0] code_in,
    input  logic       above,
    input  logic       eh_ok,
    output logic [3:0] code,
    output logic       ls_en,
    output logic       harvest,
    output logic [3:0] result,
    output logic       valid,
    output logic       over,
    output logic       busy
);

    logic start_last;
    logic window_end;

    // Every register moves on the falling edge. The comparator decides on the
    // rising edge, so a code set here is decided half a cycle later and its
    // latched answer is read on the next falling edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            window_end <= 1'b0;
            code       <= 4'd0;
            ls_en      <= 1'b0;
            harvest    <= 1'b0;
            result     <= 4'd0;
            valid      <= 1'b0;
            over       <= 1'b0;
            busy       <= 1'b0;
        end else begin
            start_last <= start;

            if (\force ) begin
                // Drop any search and pass the forced code
                code       <= code_in;
                ls_en      <= 1'b0;
                window_end <= 1'b0;
                busy       <= 1'b0;
            end else if (!busy) begin
                // Launch on a rising start
                if (start && !start_last) begin
                    code       <= 4'd0;
                    ls_en      <= 1'b1;
                    window_end <= 1'b0;
                    harvest    <= 1'b0;
                    result     <= 4'd0;
                    valid      <= 1'b0;
                    over       <= 1'b0;
                    busy       <= 1'b1;
                end
            end else if (ls_en) begin
                // Hold code 0 for two cycles, then sample the harvest flag.
                // The decisions made in this window are never read, so the
                // first one used is a fresh decision at code 0.
                window_end <= 1'b1;
                if (window_end) begin
                    ls_en   <= 1'b0;
                    harvest <= eh_ok;
                    if (!eh_ok) begin
                        valid <= 1'b1;
                        busy  <= 1'b0;
                    end
                end
            end else if (above) begin
                // Step up, or stop above the last trip
                if (code == 4'd15) begin
                    result <= 4'd15;
                    over   <= 1'b1;
                    valid  <= 1'b1;
                    busy   <= 1'b0;
                end else begin
                    code <= code + 4'd1;
                end
            end else begin
                // Stop at the first code that trips
                result <= code;
                valid  <= 1'b1;
                busy   <= 1'b0;
            end
        end
    end

endmodule
