// ==============================================================================
// aloholdr_text.sv  Line tokens and strict numbers for model files
// ==============================================================================
// Split lines into tokens and check each number's decimal form before
// converting it. $sscanf in this simulator returns -1 at the end of a line
// even after a good conversion, so it cannot tell a missing field.

`timescale 1s / 1fs

package aloholdr_text;

  typedef string tokens_t[$];

  // ----------------------------------------------------------------------------
  // Tokens
  // ----------------------------------------------------------------------------
  // # starts a comment

  function automatic tokens_t split(string line);
    tokens_t tokens;
    string   word = "";
    byte     c;
    for (int i = 0; i < line.len(); i++) begin
      c = line.getc(i);
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0) tokens.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0) tokens.push_back(word);
    return tokens;
  endfunction

  // ----------------------------------------------------------------------------
  // Numbers
  // ----------------------------------------------------------------------------

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
  function automatic bit is_number(string token);
    int i        = 0;
    int digits   = 0;
    int exponent = 0;
    if (i < token.len() && (token.getc(i) == "+" || token.getc(i) == "-")) i++;
    while (i < token.len() && is_digit(token.getc(i))) begin i++; digits++; end
    if (i < token.len() && token.getc(i) == ".") begin
      i++;
      while (i < token.len() && is_digit(token.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < token.len() && (token.getc(i) == "e" || token.getc(i) == "E")) begin
      i++;
      if (i < token.len() && (token.getc(i) == "+" || token.getc(i) == "-")) i++;
      while (i < token.len() && is_digit(token.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 1'b0;
    end
    return i == token.len();
  endfunction

  // A finite value, or 0 when the token is no number. value - value is 0
  // for every finite value and NaN for an overflow to infinity.
  function automatic bit to_real(string token, output real value);
    value = 0.0;
    if (!is_number(token)) return 1'b0;
    value = token.atoreal();
    return (value - value) == 0.0;
  endfunction

endpackage
