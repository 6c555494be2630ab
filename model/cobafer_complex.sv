// Complex arithmetic on reals. A complex number is two reals packed in 128 bits,
// because Icarus has no unpacked structs of reals.
package cobafer_complex;

  localparam real PI = 3.14159265358979;

  typedef logic [127:0] cx_t;

  function automatic cx_t cx(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(input cx_t a);
    return $bitstoreal(a[127:64]);
  endfunction

  function automatic real im(input cx_t a);
    return $bitstoreal(a[63:0]);
  endfunction

  function automatic cx_t cadd(input cx_t a, input cx_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic cx_t cmul(input cx_t a, input cx_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic cx_t cscale(input cx_t a, input real k);
    return cx(k * re(a), k * im(a));
  endfunction

  function automatic cx_t cdiv(input cx_t a, input cx_t b);
    real den;
    den = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / den, (im(a) * re(b) - re(a) * im(b)) / den);
  endfunction

  function automatic real cabs(input cx_t a);
    return $sqrt(re(a) * re(a) + im(a) * im(a));
  endfunction

  function automatic real db(input real x);
    return 20.0 * $log10(x);
  endfunction

endpackage
