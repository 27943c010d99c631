* S-PARAMETERS
ac lin 31 2.0e9 2.3e9
wrdata fit_fwd.txt v(p1) v(p2)
destroy
alter @vgen1[acmag] = 0
alter @vgen2[acmag] = 1
ac lin 31 2.0e9 2.3e9
wrdata fit_rev.txt v(p1) v(p2)
destroy
alter @vgen1[acmag] = 1
alter @vgen2[acmag] = 0
