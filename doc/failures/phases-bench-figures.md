# Phases bench voided under signoff

The phases bench ran in plain ngspice but was voided under signoff with "vector {t_ck_fall} is not available". The deck marked each measure as missing with let {$name} = -1 inside a foreach loop. ngspice keeps the braces in a let target, so the vectors were never set, and signoff takes the warning as an error.

The loop now uses let $name = -1, and a measure that fails keeps that value, which the bench counts in failed_measures. Every measure also writes to /dev/null, because the "name = value" line that it prints would otherwise be judged as a figure.
