* one level per sample from sample 3 on, alternating outer segments so
* both dac units switch, each set at the start of s/h1 tracking
iinput 0 x pwl(0 0
+ {first+2*period+27n} 0 {first+2*period+28n} -18u
+ {first+3*period+27n} -18u {first+3*period+28n} 17u
+ {first+4*period+27n} 17u {first+4*period+28n} -14u
+ {first+5*period+27n} -14u {first+5*period+28n} 13u
+ {first+6*period+27n} 13u {first+6*period+28n} -9u
+ {first+7*period+27n} -9u {first+7*period+28n} 9u
+ {first+8*period+27n} 9u {first+8*period+28n} -3u
+ {first+9*period+27n} -3u {first+9*period+28n} 3u)
