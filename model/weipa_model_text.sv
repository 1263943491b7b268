`timescale 1ns / 1ps
// Line reading for the model's parameter file and the run top's stimulus: words separated by blanks,
// '#' starts a comment, and a number must be a whole decimal number so that "1.5x" or "abc" is refused
// (the simulators' own $sscanf stops at the first bad character without saying so).
package weipa_model_text;

    // space, tab, carriage return, line feed (by code: "\r" is no escape of the language)
    function automatic bit is_blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // the first two words of a line before any '#', and how many words it has
    task automatic split(input string line, output int count, output string first, output string second);
        int i, start;
        count = 0;
        first = "";
        second = "";
        i = 0;
        while (i < line.len() && line[i] != "#") begin
            if (is_blank(line[i])) begin
                i++;
            end else begin
                start = i;
                while (i < line.len() && !is_blank(line[i]) && line[i] != "#") i++;
                if (count == 0) first = line.substr(start, i - 1);
                if (count == 1) second = line.substr(start, i - 1);
                count++;
            end
        end
    endtask

    // [+-] digits [. digits] [e [+-] digits], at least one digit before the exponent
    function automatic bit is_real(input string word);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            digits = 0;
            while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == word.len();
    endfunction

    // plain digits, at most 9 of them so that the value fits an int
    function automatic bit is_count(input string word);
        if (word.len() == 0 || word.len() > 9) return 0;
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word[i])) return 0;
        return 1;
    endfunction

endpackage
