// ==============================================================================
// mikrosar_text.sv : text helpers for the model's file readers
// ==============================================================================

package mikrosar_text;

    // Letters are compared as ASCII codes, because Icarus 13 misreads some
    // comparisons of a byte with a one-letter string such as " "
    function automatic int words(input string text);
        int  count;
        bit  in_word;
        byte letter;
        count   = 0;
        in_word = 1'b0;
        for (int k = 0; k < text.len(); k++) begin
            letter = text[k];
            if (letter == 8'd32 || letter == 8'd9 || letter == 8'd10 || letter == 8'd13) begin
                in_word = 1'b0;
            end else begin
                if (!in_word)
                    count++;
                in_word = 1'b1;
            end
        end
        return count;
    endfunction

    // Digits, one point, a sign and an exponent only, so that a value such
    // as 1.5x or nan is refused where %g would read part of it
    function automatic bit plain_number(input string text);
        int  points;
        int  exponents;
        byte letter;
        points    = 0;
        exponents = 0;
        for (int k = 0; k < text.len(); k++) begin
            letter = text[k];
            if (letter == 8'd46)
                points++;
            else if (letter == 8'd101 || letter == 8'd69)
                exponents++;
            else if (!(letter >= 8'd48 && letter <= 8'd57) && letter != 8'd43 && letter != 8'd45)
                return 1'b0;
        end
        return points <= 1 && exponents <= 1;
    endfunction

endpackage
