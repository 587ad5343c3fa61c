* Differential input levels of the sequence bench, written by benches/make_sequence.py (seed 2026).
* Level k is held over sampling instant k and changes 50 ns after it; the first one after the
* start-up samples, which see 0 V.
* +0.4950 -0.4950 -0.4950 +0.4950 +0.6000 +0.1000 -0.6000 -0.2000 -0.3853 +0.1679 -0.0393 -0.1554 -0.1741 +0.3486 +0.4862 -0.3872 +0.1833 -0.2420 +0.5604 +0.5038 +0.1630 +0.3033 +0.0182 +0.3911
vinp inp_source 0 pwl(0 {vcm_level}
+ {t_first-1*period/2} {vcm_level} {t_first-1*period/2+1n} {vcm_level+0.24750}
+ {t_first+0*period/2} {vcm_level+0.24750} {t_first+0*period/2+1n} {vcm_level-0.24750}
+ {t_first+1*period/2} {vcm_level-0.24750} {t_first+1*period/2+1n} {vcm_level-0.24750}
+ {t_first+2*period/2} {vcm_level-0.24750} {t_first+2*period/2+1n} {vcm_level+0.24750}
+ {t_first+3*period/2} {vcm_level+0.24750} {t_first+3*period/2+1n} {vcm_level+0.30000}
+ {t_first+4*period/2} {vcm_level+0.30000} {t_first+4*period/2+1n} {vcm_level+0.05000}
+ {t_first+5*period/2} {vcm_level+0.05000} {t_first+5*period/2+1n} {vcm_level-0.30000}
+ {t_first+6*period/2} {vcm_level-0.30000} {t_first+6*period/2+1n} {vcm_level-0.10000}
+ {t_first+7*period/2} {vcm_level-0.10000} {t_first+7*period/2+1n} {vcm_level-0.19265}
+ {t_first+8*period/2} {vcm_level-0.19265} {t_first+8*period/2+1n} {vcm_level+0.08395}
+ {t_first+9*period/2} {vcm_level+0.08395} {t_first+9*period/2+1n} {vcm_level-0.01965}
+ {t_first+10*period/2} {vcm_level-0.01965} {t_first+10*period/2+1n} {vcm_level-0.07770}
+ {t_first+11*period/2} {vcm_level-0.07770} {t_first+11*period/2+1n} {vcm_level-0.08705}
+ {t_first+12*period/2} {vcm_level-0.08705} {t_first+12*period/2+1n} {vcm_level+0.17430}
+ {t_first+13*period/2} {vcm_level+0.17430} {t_first+13*period/2+1n} {vcm_level+0.24310}
+ {t_first+14*period/2} {vcm_level+0.24310} {t_first+14*period/2+1n} {vcm_level-0.19360}
+ {t_first+15*period/2} {vcm_level-0.19360} {t_first+15*period/2+1n} {vcm_level+0.09165}
+ {t_first+16*period/2} {vcm_level+0.09165} {t_first+16*period/2+1n} {vcm_level-0.12100}
+ {t_first+17*period/2} {vcm_level-0.12100} {t_first+17*period/2+1n} {vcm_level+0.28020}
+ {t_first+18*period/2} {vcm_level+0.28020} {t_first+18*period/2+1n} {vcm_level+0.25190}
+ {t_first+19*period/2} {vcm_level+0.25190} {t_first+19*period/2+1n} {vcm_level+0.08150}
+ {t_first+20*period/2} {vcm_level+0.08150} {t_first+20*period/2+1n} {vcm_level+0.15165}
+ {t_first+21*period/2} {vcm_level+0.15165} {t_first+21*period/2+1n} {vcm_level+0.00910}
+ {t_first+22*period/2} {vcm_level+0.00910} {t_first+22*period/2+1n} {vcm_level+0.19555}
+ )
vinn inn_source 0 pwl(0 {vcm_level}
+ {t_first-1*period/2} {vcm_level} {t_first-1*period/2+1n} {vcm_level-0.24750}
+ {t_first+0*period/2} {vcm_level-0.24750} {t_first+0*period/2+1n} {vcm_level+0.24750}
+ {t_first+1*period/2} {vcm_level+0.24750} {t_first+1*period/2+1n} {vcm_level+0.24750}
+ {t_first+2*period/2} {vcm_level+0.24750} {t_first+2*period/2+1n} {vcm_level-0.24750}
+ {t_first+3*period/2} {vcm_level-0.24750} {t_first+3*period/2+1n} {vcm_level-0.30000}
+ {t_first+4*period/2} {vcm_level-0.30000} {t_first+4*period/2+1n} {vcm_level-0.05000}
+ {t_first+5*period/2} {vcm_level-0.05000} {t_first+5*period/2+1n} {vcm_level+0.30000}
+ {t_first+6*period/2} {vcm_level+0.30000} {t_first+6*period/2+1n} {vcm_level+0.10000}
+ {t_first+7*period/2} {vcm_level+0.10000} {t_first+7*period/2+1n} {vcm_level+0.19265}
+ {t_first+8*period/2} {vcm_level+0.19265} {t_first+8*period/2+1n} {vcm_level-0.08395}
+ {t_first+9*period/2} {vcm_level-0.08395} {t_first+9*period/2+1n} {vcm_level+0.01965}
+ {t_first+10*period/2} {vcm_level+0.01965} {t_first+10*period/2+1n} {vcm_level+0.07770}
+ {t_first+11*period/2} {vcm_level+0.07770} {t_first+11*period/2+1n} {vcm_level+0.08705}
+ {t_first+12*period/2} {vcm_level+0.08705} {t_first+12*period/2+1n} {vcm_level-0.17430}
+ {t_first+13*period/2} {vcm_level-0.17430} {t_first+13*period/2+1n} {vcm_level-0.24310}
+ {t_first+14*period/2} {vcm_level-0.24310} {t_first+14*period/2+1n} {vcm_level+0.19360}
+ {t_first+15*period/2} {vcm_level+0.19360} {t_first+15*period/2+1n} {vcm_level-0.09165}
+ {t_first+16*period/2} {vcm_level-0.09165} {t_first+16*period/2+1n} {vcm_level+0.12100}
+ {t_first+17*period/2} {vcm_level+0.12100} {t_first+17*period/2+1n} {vcm_level-0.28020}
+ {t_first+18*period/2} {vcm_level-0.28020} {t_first+18*period/2+1n} {vcm_level-0.25190}
+ {t_first+19*period/2} {vcm_level-0.25190} {t_first+19*period/2+1n} {vcm_level-0.08150}
+ {t_first+20*period/2} {vcm_level-0.08150} {t_first+20*period/2+1n} {vcm_level-0.15165}
+ {t_first+21*period/2} {vcm_level-0.15165} {t_first+21*period/2+1n} {vcm_level-0.00910}
+ {t_first+22*period/2} {vcm_level-0.00910} {t_first+22*period/2+1n} {vcm_level-0.19555}
+ )
