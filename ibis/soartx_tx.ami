| Release copy of make ibis at commit 0d7ab3d
| make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit
| 0d7ab3d. Generated file; do not edit, regenerate with make ibis.
(soartx_tx
    (Description "soartx 25 Gb/s NRZ current-mode Tx, FFE pre 3, main 31, post 15 units; typ tt, min ss, max ff")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
        (Modulation (Usage Info) (Type String) (Value "NRZ"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0))
    )
    (Model_Specific
        (tx_taps (Usage In) (Type String)
            (Description "TAPS register as pre/main/post units, one of the 64 legal settings; 0/31/0 is the FFE off")
            (Format List
                "0/31/0" "0/31/1" "0/30/2" "0/29/3" "0/28/4" "0/27/5" "0/26/6" "0/25/7"
                "0/24/8" "0/23/9" "0/22/10" "0/21/11" "0/20/12" "0/19/13" "0/18/14" "0/17/15"
                "1/31/0" "1/30/1" "1/29/2" "1/28/3" "1/27/4" "1/26/5" "1/25/6" "1/24/7"
                "1/23/8" "1/22/9" "1/21/10" "1/20/11" "1/19/12" "1/18/13" "1/17/14" "1/16/15"
                "2/30/0" "2/29/1" "2/28/2" "2/27/3" "2/26/4" "2/25/5" "2/24/6" "2/23/7"
                "2/22/8" "2/21/9" "2/20/10" "2/19/11" "2/18/12" "2/17/13" "2/16/14" "2/15/15"
                "3/29/0" "3/28/1" "3/27/2" "3/26/3" "3/25/4" "3/24/5" "3/23/6" "3/22/7"
                "3/21/8" "3/20/9" "3/19/10" "3/18/11" "3/17/12" "3/16/13" "3/15/14" "3/14/15"
            )
            (Default "1/21/10")
        )
        (unit_step (Usage In) (Type Float)
            (Description "step of one unit of each tap at the pad, mV differential into 50 ohm a leg to 0.7 V, time from the tap's slot")
            (Format Table
            (Labels "time_ps" "pre_typ" "main_typ" "post_typ" "pre_min" "main_min" "post_min" "pre_max" "main_max" "post_max")
            (-80.0 0.000000 0.000099 0.000168 0.000000 0.000050 0.000051 0.000000 0.000200 0.000365)
            (-77.5 0.000000 0.000099 0.000167 0.000000 0.000049 0.000052 0.000000 0.000199 0.000362)
            (-75.0 0.000000 0.000098 0.000167 0.000000 0.000049 0.000053 0.000000 0.000198 0.000360)
            (-72.5 0.000000 0.000097 0.000166 0.000000 0.000048 0.000053 0.000000 0.000197 0.000359)
            (-70.0 0.000000 0.000097 0.000166 0.000000 0.000048 0.000054 0.000000 0.000196 0.000358)
            (-67.5 0.000000 0.000097 0.000166 0.000000 0.000047 0.000054 0.000000 0.000196 0.000356)
            (-65.0 0.000000 0.000096 0.000166 0.000000 0.000047 0.000055 0.000000 0.000195 0.000355)
            (-62.5 0.000000 0.000123 0.000142 0.000000 0.000026 0.000083 0.000000 0.000286 0.000243)
            (-60.0 0.000000 0.000039 0.000168 0.000000 -0.000042 0.000084 0.000000 0.000193 0.000293)
            (-57.5 0.000000 -0.000144 0.000346 0.000000 -0.000287 0.000323 0.000000 -0.000081 0.000724)
            (-55.0 0.000000 -0.000711 0.001188 0.000000 -0.000765 0.000969 0.000000 -0.001023 0.002379)
            (-52.5 0.000000 -0.001162 0.001908 0.000000 -0.000870 0.001156 0.000000 -0.002071 0.004151)
            (-50.0 0.000000 -0.001017 0.001739 0.000000 -0.000219 0.000317 0.000000 -0.002444 0.004664)
            (-47.5 0.000000 -0.000441 0.000932 0.000000 0.000864 -0.001102 0.000000 -0.002112 0.003920)
            (-45.0 0.000000 0.000091 0.000133 0.000000 0.001648 -0.002198 0.000000 -0.001566 0.002800)
            (-42.5 0.000000 0.000511 -0.000549 0.000000 0.001951 -0.002734 0.000000 -0.000973 0.001635)
            (-40.0 -0.000096 0.000969 -0.000977 -0.002085 0.001773 -0.002494 0.002157 -0.000083 0.000754)
            (-37.5 -0.000094 0.001081 -0.001334 -0.001448 0.000771 -0.000807 0.001363 0.000618 -0.000383)
            (-35.0 0.000325 0.000536 -0.000455 -0.003612 0.000392 0.000738 0.000691 0.001405 -0.001948)
            (-32.5 -0.001905 0.000296 0.001087 -0.011203 0.003754 -0.002900 -0.000395 0.001518 -0.002631)
            (-30.0 -0.009913 0.004678 -0.003033 -0.018911 0.010891 -0.011351 -0.008160 0.002472 -0.004514)
            (-27.5 -0.015250 0.013669 -0.010519 -0.019533 0.015706 -0.016547 -0.024510 0.014492 -0.017528)
            (-25.0 -0.014980 0.018936 -0.014186 -0.016171 0.016396 -0.017258 -0.032925 0.036147 -0.030731)
            (-22.5 -0.011751 0.017846 -0.013549 -0.011898 0.014094 -0.014956 -0.030319 0.049867 -0.033785)
            (-20.0 -0.008372 0.014479 -0.011409 -0.008365 0.011286 -0.012181 -0.024727 0.050914 -0.031172)
            (-17.5 -0.005557 0.010645 -0.008680 -0.005916 0.008652 -0.009403 -0.018684 0.043661 -0.025365)
            (-15.0 -0.003326 0.006923 -0.005452 -0.004208 0.006285 -0.006646 -0.013275 0.033853 -0.017894)
            (-12.5 -0.001796 0.004193 -0.002852 -0.003173 0.004902 -0.004950 -0.008973 0.024448 -0.010856)
            (-10.0 -0.000636 0.002653 -0.001535 -0.002292 0.004446 -0.004490 -0.005495 0.017007 -0.005882)
            (-7.5 0.000540 0.001711 -0.000815 -0.001644 0.004492 -0.004601 -0.002395 0.011498 -0.002617)
            (-5.0 0.001195 0.001119 -0.000405 -0.003205 0.005827 -0.005568 0.000303 0.007245 -0.000260)
            (-2.5 -0.001936 0.002848 -0.002321 -0.012870 0.012471 -0.010201 0.000076 0.005262 -0.000787)
            (0.0 -0.018870 0.013488 -0.010757 -0.048324 0.036680 -0.026688 -0.006498 0.008776 -0.006935)
            (2.5 -0.101448 0.072854 -0.057687 -0.186117 0.147558 -0.117792 -0.067464 0.045694 -0.043974)
            (5.0 -0.308698 0.231647 -0.187250 -0.643271 0.538055 -0.497313 -0.222670 0.169586 -0.151312)
            (7.5 -0.903997 0.706768 -0.631404 -1.618637 1.414992 -1.407347 -0.502923 0.403587 -0.344636)
            (10.0 -2.228149 1.887910 -1.818458 -2.897963 2.636966 -2.682204 -1.214673 0.961061 -0.812555)
            (12.5 -3.733838 3.448164 -3.379851 -3.999265 3.777933 -3.830242 -2.803381 2.432668 -2.205772)
            (15.0 -4.811531 4.667761 -4.569331 -4.773964 4.631057 -4.655090 -4.361165 4.130999 -3.873515)
            (17.5 -5.401913 5.343529 -5.230633 -5.207685 5.124971 -5.120261 -5.288406 5.234606 -4.959263)
            (20.0 -5.762702 5.737633 -5.628375 -5.471546 5.423156 -5.402007 -5.867592 5.894008 -5.631401)
            (22.5 -5.959325 5.933151 -5.837226 -5.612260 5.578134 -5.550762 -6.197407 6.218667 -5.996987)
            (25.0 -6.081185 6.043453 -5.961858 -5.696774 5.668890 -5.639466 -6.412828 6.394973 -6.220067)
            (27.5 -6.149199 6.100670 -6.030562 -5.741235 5.716617 -5.687441 -6.543375 6.485944 -6.342878)
            (30.0 -6.192405 6.138785 -6.076303 -5.767658 5.746452 -5.718128 -6.632281 6.553756 -6.422016)
            (32.5 -6.218399 6.166785 -6.106757 -5.782694 5.765173 -5.737597 -6.688983 6.608696 -6.472161)
            (35.0 -6.236927 6.191930 -6.131278 -5.794102 5.780585 -5.753626 -6.729028 6.654488 -6.513941)
            (37.5 -6.251667 6.216714 -6.155449 -5.805054 5.796842 -5.770981 -6.758464 6.692659 -6.558922)
            (40.0 -6.267250 6.246521 -6.188050 -5.820520 5.818133 -5.794963 -6.780321 6.730660 -6.615141)
            (42.5 -6.297767 6.291508 -6.243338 -5.825325 5.843931 -5.821753 -6.821945 6.789545 -6.698629)
            (45.0 -6.326337 6.345269 -6.307485 -5.763024 5.862245 -5.808273 -6.881703 6.869776 -6.798209)
            (47.5 -6.292208 6.421338 -6.350410 -5.630249 5.840350 -5.717995 -6.936444 6.939528 -6.885608)
            (50.0 -6.190458 6.479443 -6.320401 -5.552879 5.778392 -5.627040 -6.945511 7.060265 -6.973097)
            (52.5 -6.169977 6.436866 -6.266495 -5.597277 5.746350 -5.635899 -6.888032 7.171051 -6.983171)
            (55.0 -6.195824 6.376726 -6.248334 -5.667736 5.751833 -5.682323 -6.835431 7.130475 -6.910660)
            (57.5 -6.208780 6.320769 -6.223944 -5.716439 5.764114 -5.713599 -6.792645 7.025416 -6.828849)
            (60.0 -6.212602 6.265244 -6.189123 -5.747081 5.768608 -5.728306 -6.753720 6.911898 -6.743159)
            (62.5 -6.211859 6.216450 -6.151599 -5.763978 5.767256 -5.731807 -6.725590 6.796645 -6.657571)
            (65.0 -6.210638 6.178287 -6.118843 -5.774542 5.764692 -5.731797 -6.707487 6.694511 -6.578257)
            (67.5 -6.209405 6.156416 -6.097015 -5.779913 5.763341 -5.731522 -6.697983 6.629929 -6.515398)
            (70.0 -6.208225 6.147020 -6.084400 -5.782562 5.763641 -5.732259 -6.692162 6.601221 -6.469054)
            (72.5 -6.208411 6.150212 -6.081106 -5.784739 5.766736 -5.735124 -6.689240 6.603191 -6.441909)
            (75.0 -6.210679 6.161446 -6.084713 -5.788519 5.773133 -5.741111 -6.688619 6.617207 -6.432517)
            (77.5 -6.215295 6.178889 -6.096319 -5.794961 5.784258 -5.752411 -6.690650 6.636808 -6.444422)
            (80.0 -6.223548 6.205403 -6.121630 -5.807141 5.802801 -5.772731 -6.692418 6.664969 -6.480290)
            (82.5 -6.250706 6.249756 -6.173881 -5.810364 5.827571 -5.797666 -6.723884 6.720006 -6.554564)
            (85.0 -6.277348 6.304458 -6.237380 -5.746935 5.845782 -5.783304 -6.778252 6.799923 -6.651887)
            (87.5 -6.242187 6.382309 -6.281195 -5.613366 5.824177 -5.692775 -6.831052 6.871811 -6.742104)
            (90.0 -6.140086 6.442335 -6.252928 -5.535481 5.762598 -5.601938 -6.840338 6.996053 -6.835332)
            (92.5 -6.119872 6.401437 -6.201192 -5.579620 5.730918 -5.611126 -6.784505 7.110550 -6.852272)
            (95.0 -6.146338 6.342754 -6.185302 -5.649975 5.736745 -5.657961 -6.734318 7.073299 -6.786667)
            (97.5 -6.160214 6.288059 -6.163172 -5.698721 5.749359 -5.689700 -6.694623 6.970965 -6.711409)
            (100.0 -6.165120 6.233696 -6.130560 -5.729489 5.754186 -5.704894 -6.659141 6.859768 -6.631882)
            (102.5 -6.165594 6.185990 -6.095175 -5.746582 5.753172 -5.708898 -6.634719 6.746505 -6.552019)
            (105.0 -6.165661 6.148873 -6.064507 -5.757379 5.750950 -5.709401 -6.620432 6.646188 -6.478121)
            (107.5 -6.165772 6.128005 -6.044703 -5.763015 5.749944 -5.709644 -6.614780 6.583269 -6.420325)
            (110.0 -6.165962 6.119582 -6.034060 -5.765949 5.750588 -5.710900 -6.612780 6.556148 -6.378799)
            (112.5 -6.167539 6.123700 -6.032658 -5.768434 5.754023 -5.714275 -6.613595 6.559560 -6.356131)
            (115.0 -6.171208 6.135826 -6.038070 -5.772544 5.760755 -5.720754 -6.616623 6.574875 -6.350881)
            (117.5 -6.177225 6.154140 -6.051397 -5.779333 5.772208 -5.732525 -6.622234 6.595719 -6.366666)
            (120.0 -6.186859 6.181510 -6.078363 -5.791867 5.791073 -5.753298 -6.627511 6.625146 -6.406252)
            (122.5 -6.215356 6.226709 -6.132232 -5.795409 5.816162 -5.778702 -6.662372 6.681523 -6.484194)
            (125.0 -6.243277 6.282252 -6.197365 -5.732247 5.834688 -5.764859 -6.720037 6.762868 -6.585251)
            (127.5 -6.209338 6.360919 -6.242853 -5.598912 5.813389 -5.674895 -6.776014 6.836264 -6.679279)
            (130.0 -6.108425 6.421714 -6.216286 -5.521261 5.752105 -5.584641 -6.788320 6.962068 -6.776333)
            (132.5 -6.089379 6.381528 -6.166226 -5.565658 5.720709 -5.594397 -6.735335 7.078085 -6.797002)
            (135.0 -6.117002 6.323524 -6.151957 -5.636294 5.726808 -5.641771 -6.687890 7.042265 -6.734989)
            (137.5 -6.132013 6.269476 -6.131348 -5.685342 5.739683 -5.674011 -6.650819 6.941241 -6.663100)
            (140.0 -6.138030 6.215739 -6.100172 -5.716421 5.744763 -5.689678 -6.617864 6.831269 -6.586737)
            (142.5 -6.139582 6.168634 -6.066130 -5.733827 5.743992 -5.694130 -6.595843 6.719144 -6.509792)
            (145.0 -6.140698 6.132101 -6.036738 -5.744938 5.742006 -5.695062 -6.583851 6.619909 -6.438628)
            (147.5 -6.141820 6.111795 -6.018136 -5.750884 5.741228 -5.695716 -6.580365 6.558010 -6.383350)
            (150.0 -6.142990 6.103915 -6.008642 -5.754125 5.742094 -5.697370 -6.580426 6.531864 -6.344185)
            (152.5 -6.145513 6.108557 -6.008320 -5.756913 5.745746 -5.701123 -6.583183 6.536191 -6.323691)
            (155.0 -6.150100 6.121194 -6.014748 -5.761326 5.752689 -5.707960 -6.588064 6.552373 -6.320453)
            (157.5 -6.157005 6.140006 -6.029028 -5.768416 5.764348 -5.720067 -6.595442 6.574052 -6.338096)
            (160.0 -6.166344 6.167957 -6.056726 -5.780633 5.783465 -5.741109 -6.600165 6.604486 -6.379048)
            (162.5 -6.195665 6.213614 -6.111465 -5.784457 5.808742 -5.766839 -6.636610 6.661635 -6.458626)
            (165.0 -6.224370 6.269589 -6.177469 -5.721553 5.827443 -5.753352 -6.695761 6.743724 -6.561279)
            (167.5 -6.191176 6.348658 -6.223846 -5.588463 5.806309 -5.663773 -6.753132 6.817838 -6.656879)
            (170.0 -6.090977 6.409829 -6.198182 -5.511053 5.745187 -5.573912 -6.766738 6.944335 -6.755483)
            (172.5 -6.072619 6.370000 -6.149012 -5.555695 5.713950 -5.584046 -6.714961 7.061008 -6.777661)
            (175.0 -6.100913 6.312344 -6.135599 -5.626579 5.720207 -5.631777 -6.668667 7.025812 -6.717108)
            (177.5 -6.116571 6.258634 -6.115792 -5.675875 5.733237 -5.664348 -6.632689 6.925376 -6.646591)
            (180.0 -6.123216 6.205228 -6.085371 -5.707200 5.738468 -5.680326 -6.600780 6.815966 -6.571519)
            (182.5 -6.125371 6.158444 -6.052031 -5.724848 5.737843 -5.685070 -6.579750 6.704375 -6.495763)
            (185.0 -6.127071 6.122222 -6.023304 -5.736196 5.736000 -5.686282 -6.568706 6.605651 -6.425712)
            (187.5 -6.128752 6.102217 -6.005328 -5.742374 5.735361 -5.687204 -6.566113 6.544238 -6.371457)
            (190.0 -6.130462 6.094628 -5.996429 -5.745842 5.736363 -5.689116 -6.567023 6.518555 -6.333248)
            (192.5 -6.133504 6.099552 -5.996664 -5.748852 5.740147 -5.693114 -6.570582 6.523322 -6.313632)
            (195.0 -6.138592 6.112465 -6.003614 -5.753483 5.747221 -5.700184 -6.576229 6.539927 -6.311200)
            (197.5 -6.145981 6.131546 -6.018379 -5.760787 5.759009 -5.712509 -6.584340 6.562014 -6.329579)
            (200.0 -6.155786 6.159760 -6.046534 -5.773213 5.778251 -5.733756 -6.589760 6.592841 -6.371209)
            (202.5 -6.185551 6.205664 -6.101713 -5.777235 5.803645 -5.759698 -6.626852 6.650356 -6.451425)
            (205.0 -6.214678 6.261869 -6.168163 -5.714518 5.822453 -5.746441 -6.686607 6.732784 -6.554702)
            (207.5 -6.181882 6.341149 -6.215002 -5.581607 5.801420 -5.657110 -6.744538 6.807216 -6.650923)
            (210.0 -6.082064 6.402516 -6.189811 -5.504375 5.740397 -5.567501 -6.758665 6.934010 -6.750145)
            (212.5 -6.064070 6.362874 -6.141108 -5.549194 5.709259 -5.577877 -6.707367 7.050958 -6.772931)
            (215.0 -6.092717 6.305401 -6.128145 -5.620254 5.715616 -5.625836 -6.661528 7.016027 -6.712968)
            (217.5 -6.108717 6.251872 -6.108757 -5.669722 5.728744 -5.658617 -6.625978 6.915846 -6.643004)
            (220.0 -6.115692 6.198643 -6.078728 -5.701217 5.734070 -5.674793 -6.594479 6.806686 -6.568447)
            (222.5 -6.118164 6.152032 -6.045751 -5.719030 5.733540 -5.679723 -6.573838 6.695336 -6.493163)
            (225.0 -6.120171 6.115979 -6.017367 -5.730539 5.731788 -5.681114 -6.563166 6.596846 -6.423549)
            (227.5 -6.122146 6.096137 -5.999711 -5.736873 5.731238 -5.682205 -6.560925 6.535655 -6.369691)
            (230.0 -6.124140 6.088706 -5.991116 -5.740494 5.732327 -5.684281 -6.562171 6.510187 -6.331851)
            (232.5 -6.127453 6.093785 -5.991635 -5.743652 5.736198 -5.688436 -6.566049 6.515159 -6.312570)
            (235.0 -6.132804 6.106849 -5.998847 -5.748428 5.743355 -5.695652 -6.572001 6.531964 -6.310440)
            (237.5 -6.140448 6.126080 -6.013854 -5.755875 5.755227 -5.708115 -6.580405 6.554247 -6.329088)
            (240.0 -6.149346 6.154538 -6.042067 -5.767826 5.774599 -5.729443 -6.583873 6.585463 -6.370597)
            (242.5 -6.179352 6.200578 -6.097465 -5.771984 5.800068 -5.755518 -6.621240 6.643147 -6.451046)
            (245.0 -6.208706 6.256908 -6.164141 -5.709397 5.818945 -5.742406 -6.681249 6.725731 -6.554557)
            (247.5 -6.176123 6.336301 -6.211219 -5.576612 5.797976 -5.653230 -6.739413 6.800305 -6.651016)
            (250.0 -6.076506 6.397772 -6.186276 -5.499505 5.737018 -5.563779 -6.753752 6.927227 -6.750483)
            (252.5 -6.058705 6.358229 -6.137821 -5.544447 5.705945 -5.574306 -6.702648 7.044295 -6.773515)
            (255.0 -6.087541 6.300856 -6.125096 -5.615629 5.712367 -5.622408 -6.656992 7.009479 -6.713791)
            (257.5 -6.103723 6.247425 -6.105927 -5.665217 5.725558 -5.655321 -6.621618 6.909414 -6.644049)
            (260.0 -6.110875 6.194293 -6.076101 -5.696828 5.730948 -5.671620 -6.590290 6.800369 -6.569696)
            (262.5 -6.113519 6.147777 -6.043312 -5.714754 5.730478 -5.676666 -6.569812 6.689133 -6.494593)
            (265.0 -6.115691 6.111817 -6.015103 -5.726372 5.728787 -5.678169 -6.559299 6.590754 -6.425145)
            (267.5 -6.117825 6.092065 -5.997611 -5.732813 5.728295 -5.679367 -6.557210 6.529672 -6.371436)
            (270.0 -6.119972 6.084722 -5.989170 -5.736538 5.729441 -5.681545 -6.558601 6.504308 -6.333731)
            (272.5 -6.123434 6.089886 -5.989832 -5.739798 5.733367 -5.685797 -6.562617 6.509381 -6.314570)
            (275.0 -6.128929 6.103035 -5.997173 -5.744673 5.740581 -5.693105 -6.568706 6.526286 -6.312542)
            (277.5 -6.136712 6.122350 -6.012298 -5.752216 5.752506 -5.705654 -6.577243 6.548668 -6.331276)
            (280.0 -6.145746 6.150890 -6.040619 -5.764261 5.771932 -5.727064 -6.580839 6.579980 -6.372859)
            (282.5 -6.175880 6.197008 -6.096123 -5.768508 5.797450 -5.753222 -6.618323 6.637751 -6.453382)
            (285.0 -6.205355 6.253409 -6.162911 -5.706006 5.816372 -5.740202 -6.678439 6.720412 -6.556971)
            (287.5 -6.172884 6.332864 -6.210113 -5.573305 5.795446 -5.651123 -6.736699 6.795053 -6.653517)
            (290.0 -6.073371 6.394392 -6.185302 -5.496279 5.734531 -5.561771 -6.751125 6.922036 -6.753077)
            (292.5 -6.055670 6.354904 -6.136979 -5.541303 5.703502 -5.572392 -6.700098 7.039160 -6.776207)
            (295.0 -6.084603 6.297585 -6.124379 -5.612566 5.709968 -5.620582 -6.654515 7.004400 -6.716578)
            (297.5 -6.100881 6.244209 -6.105325 -5.662232 5.723203 -5.653576 -6.619211 6.904393 -6.646922)
            (300.0 -6.108127 6.191132 -6.075604 -5.693919 5.728635 -5.669952 -6.587952 6.795408 -6.572644)
            (302.5 -6.110861 6.144671 -6.042910 -5.711919 5.728206 -5.675070 -6.567542 6.684233 -6.497604)
            (305.0 -6.113120 6.108764 -6.014790 -5.723610 5.726555 -5.676642 -6.557096 6.585915 -6.428212)
            (307.5 -6.115339 6.089064 -5.997379 -5.730120 5.726103 -5.677906 -6.555072 6.524893 -6.374549)
            (310.0 -6.117568 6.081772 -5.989015 -5.733913 5.727287 -5.680148 -6.556526 6.499588 -6.336885)
            (312.5 -6.121108 6.086986 -5.989746 -5.737239 5.731251 -5.684460 -6.560603 6.504718 -6.317757)
            (315.0 -6.126680 6.100186 -5.997148 -5.742179 5.738501 -5.691825 -6.566753 6.521681 -6.315752)
            (317.5 -6.134538 6.119551 -6.012327 -5.749785 5.750464 -5.704428 -6.575351 6.544122 -6.334501)
            (320.0 -6.142493 6.148240 -6.040529 -5.761279 5.769975 -5.725836 -6.576774 6.575691 -6.375729)
            (322.5 -6.172704 6.194403 -6.096083 -5.765588 5.795525 -5.752046 -6.614327 6.633510 -6.456266)
            (325.0 -6.202250 6.250844 -6.162925 -5.703146 5.814476 -5.739082 -6.674503 6.716213 -6.559875)
            (327.5 -6.169843 6.330334 -6.210190 -5.570502 5.793580 -5.650063 -6.732815 6.790891 -6.656448)
            (330.0 -6.070388 6.391894 -6.185449 -5.493536 5.732693 -5.560770 -6.747284 6.917906 -6.756042)
            (332.5 -6.052745 6.352437 -6.137196 -5.538618 5.701695 -5.571448 -6.696298 7.035060 -6.779209)
            (335.0 -6.081735 6.295150 -6.124663 -5.609938 5.708190 -5.619692 -6.650754 7.000331 -6.719617)
            (337.5 -6.098070 6.241806 -6.105668 -5.659661 5.721454 -5.652736 -6.615491 6.900358 -6.649991)
            (340.0 -6.105372 6.188762 -6.076002 -5.691402 5.726915 -5.669159 -6.584276 6.791409 -6.575736)
            (342.5 -6.108161 6.142333 -6.043355 -5.709455 5.726514 -5.674321 -6.563912 6.680272 -6.500715)
            (345.0 -6.110474 6.106458 -6.015280 -5.721197 5.724890 -5.675935 -6.553511 6.581992 -6.431335)
            (347.5 -6.112745 6.086790 -5.997908 -5.727757 5.724464 -5.677239 -6.551532 6.521008 -6.377680)
            (350.0 -6.115024 6.079528 -5.989581 -5.731598 5.725674 -5.679519 -6.553031 6.495740 -6.340022)
            (352.5 -6.118614 6.084773 -5.990344 -5.734972 5.729663 -5.683868 -6.557153 6.500907 -6.320895)
            (355.0 -6.124235 6.098003 -5.997774 -5.739958 5.736938 -5.691268 -6.563349 6.517908 -6.318887)
            (357.5 -6.132142 6.117399 -6.012976 -5.747609 5.748925 -5.703902 -6.571994 6.540387 -6.337626)
            (360.0 -6.140144 6.146118 -6.041197 -5.759147 5.768460 -5.725342 -6.573465 6.571993 -6.378842)
            (362.5 -6.170401 6.192311 -6.096770 -5.763498 5.794033 -5.751583 -6.611058 6.629845 -6.459371)
            (365.0 -6.199987 6.248777 -6.163638 -5.701095 5.813004 -5.738653 -6.671269 6.712576 -6.562977)
            (367.5 -6.167615 6.328288 -6.210934 -5.568490 5.792127 -5.649671 -6.729609 6.787278 -6.659553)
            (370.0 -6.068194 6.389867 -6.186230 -5.491562 5.731261 -5.560415 -6.744103 6.914313 -6.759155)
            (372.5 -6.050582 6.350428 -6.138015 -5.536684 5.700283 -5.571128 -6.693137 7.031486 -6.782335)
            (375.0 -6.079605 6.293161 -6.125517 -5.608043 5.706800 -5.619405 -6.647615 6.996778 -6.722753)
            (377.5 -6.095973 6.239838 -6.106552 -5.657803 5.720084 -5.652478 -6.612376 6.896829 -6.653133)
            (380.0 -6.103308 6.186815 -6.076912 -5.689581 5.725565 -5.668930 -6.581188 6.787907 -6.578881)
            (382.5 -6.106129 6.140407 -6.044288 -5.707669 5.725184 -5.674118 -6.560853 6.676797 -6.503857)
            (385.0 -6.108475 6.104553 -6.016233 -5.719445 5.723578 -5.675757 -6.550481 6.578546 -6.434472)
            (387.5 -6.110776 6.084905 -5.998879 -5.726039 5.723171 -5.677086 -6.548533 6.517591 -6.380809)
            (390.0 -6.113086 6.077664 -5.990568 -5.729913 5.724399 -5.679390 -6.550061 6.492351 -6.343142)
            (392.5 -6.116706 6.082929 -5.991343 -5.733318 5.728406 -5.683760 -6.554214 6.497545 -6.324004)
            (395.0 -6.122356 6.096179 -5.998783 -5.738335 5.735698 -5.691181 -6.560442 6.514575 -6.321981)
            (397.5 -6.130292 6.115596 -6.013992 -5.746017 5.747702 -5.703834 -6.569122 6.537084 -6.340702)
            (400.0 -6.137172 6.144435 -6.042050 -5.756972 5.767304 -5.725241 -6.568394 6.568920 -6.381533)
            (402.5 -6.167464 6.190646 -6.097629 -5.761354 5.792891 -5.751500 -6.606030 6.626795 -6.462048)
            (405.0 -6.197082 6.247129 -6.164507 -5.698982 5.811875 -5.738590 -6.666276 6.709546 -6.565646)
            (407.5 -6.164736 6.326653 -6.211819 -5.566407 5.791012 -5.649630 -6.724645 6.784264 -6.662216)
            (410.0 -6.065337 6.388244 -6.187134 -5.489510 5.730160 -5.560396 -6.739163 6.911314 -6.761819)
            (412.5 -6.047750 6.348818 -6.138938 -5.534663 5.699197 -5.571129 -6.688220 7.028501 -6.785000)
            (415.0 -6.076799 6.291563 -6.126458 -5.606054 5.705728 -5.619425 -6.642722 6.993808 -6.725419)
            (417.5 -6.093193 6.238254 -6.107508 -5.655844 5.719027 -5.652516 -6.607512 6.893877 -6.655797)
            (420.0 -6.100557 6.185246 -6.077881 -5.687652 5.724521 -5.668984 -6.576357 6.784976 -6.581540)
            (422.5 -6.103405 6.138852 -6.045267 -5.705768 5.724153 -5.674187 -6.556058 6.673888 -6.506508)
            (425.0 -6.105778 6.103012 -6.017220 -5.717572 5.722561 -5.675841 -6.545724 6.575660 -6.437114)
            (427.5 -6.108106 6.083378 -5.999873 -5.724192 5.722166 -5.677183 -6.543814 6.514727 -6.383439)
            (430.0 -6.110442 6.076150 -5.991568 -5.728092 5.723406 -5.679500 -6.545380 6.489509 -6.345760)
            (432.5 -6.114087 6.081429 -5.992347 -5.731523 5.727425 -5.683883 -6.549571 6.494726 -6.326609)
            (435.0 -6.119764 6.094694 -5.999789 -5.736566 5.734730 -5.691316 -6.555840 6.511777 -6.324570)
            (437.5 -6.127726 6.114124 -6.014997 -5.744272 5.746745 -5.703980 -6.564564 6.534309 -6.343272)
            (440.0 -6.134632 6.142978 -6.043054 -5.755251 5.766358 -5.725396 -6.563878 6.566168 -6.384086)
            (442.5 -6.164950 6.189203 -6.098633 -5.759656 5.791956 -5.751667 -6.601550 6.624062 -6.464585)
            (445.0 -6.194590 6.245697 -6.165513 -5.697304 5.810950 -5.738769 -6.661825 6.706829 -6.568171)
            (447.5 -6.162261 6.325231 -6.212831 -5.564750 5.790096 -5.649821 -6.720218 6.781561 -6.664734)
            (450.0 -6.062879 6.386830 -6.188156 -5.487875 5.729254 -5.560600 -6.734756 6.908623 -6.764331)
            (452.5 -6.045308 6.347412 -6.139971 -5.533051 5.698302 -5.571345 -6.683830 7.025822 -6.787510)
            (455.0 -6.074376 6.290168 -6.127499 -5.604464 5.704844 -5.619652 -6.638351 6.991143 -6.727925)
            (457.5 -6.090791 6.236870 -6.108556 -5.654276 5.718153 -5.652753 -6.603166 6.891228 -6.658297)
            (460.0 -6.098174 6.183872 -6.078933 -5.686105 5.723658 -5.669230 -6.572039 6.782344 -6.584031)
            (462.5 -6.101043 6.137489 -6.046322 -5.704241 5.723299 -5.674443 -6.551771 6.671275 -6.508988)
            (465.0 -6.103436 6.101660 -6.018277 -5.716065 5.721716 -5.676105 -6.541469 6.573067 -6.439581)
            (467.5 -6.105784 6.082037 -6.000931 -5.722704 5.721331 -5.677455 -6.539593 6.512154 -6.385894)
            (470.0 -6.108139 6.074819 -5.992627 -5.726623 5.722580 -5.679779 -6.541192 6.486955 -6.348201)
            (472.5 -6.111804 6.080109 -5.993406 -5.730072 5.726608 -5.684169 -6.545416 6.492190 -6.329035)
            (475.0 -6.117500 6.093384 -6.000845 -5.735133 5.733921 -5.691608 -6.551722 6.509262 -6.326980)
            (477.5 -6.125482 6.112825 -6.016050 -5.742857 5.745946 -5.704278 -6.560484 6.531814 -6.345665)
            (480.0 -6.131256 6.141790 -6.043933 -5.753241 5.765617 -5.725649 -6.557603 6.563892 -6.386095)
            (482.5 -6.161601 6.188024 -6.099510 -5.757666 5.791221 -5.751925 -6.595320 6.621802 -6.466582)
            (485.0 -6.191263 6.244527 -6.166389 -5.695332 5.810221 -5.739034 -6.655632 6.704582 -6.570158)
            (487.5 -6.158953 6.324067 -6.213710 -5.562797 5.789374 -5.650093 -6.714056 6.779325 -6.666714)
            (490.0 -6.059586 6.385672 -6.189039 -5.485943 5.728539 -5.560878 -6.728619 6.906397 -6.766306)
            (492.5 -6.042034 6.346261 -6.140858 -5.531141 5.697595 -5.571629 -6.677717 7.023606 -6.789481)
            (495.0 -6.071123 6.289024 -6.128390 -5.602575 5.704145 -5.619941 -6.632265 6.988937 -6.729892)
            (497.5 -6.087560 6.235734 -6.109449 -5.652408 5.717461 -5.653047 -6.597114 6.889036 -6.660258)
            (500.0 -6.094967 6.182745 -6.079828 -5.684257 5.722973 -5.669529 -6.566025 6.780167 -6.585984)
            (502.5 -6.097859 6.136370 -6.047217 -5.702412 5.722622 -5.674746 -6.545799 6.669114 -6.510931)
            (505.0 -6.100274 6.100549 -6.019171 -5.714254 5.721045 -5.676412 -6.535542 6.570922 -6.441514)
            (507.5 -6.102645 6.080934 -6.001824 -5.720912 5.720666 -5.677766 -6.533710 6.510025 -6.387815)
            (510.0 -6.105022 6.073725 -5.993518 -5.724849 5.721922 -5.680094 -6.535353 6.484842 -6.350111)
            (512.5 -6.108709 6.079022 -5.994295 -5.728316 5.725956 -5.684488 -6.539622 6.490093 -6.330933)
            (515.0 -6.114428 6.092305 -6.001731 -5.733394 5.733276 -5.691929 -6.545976 6.507180 -6.328865)
            (517.5 -6.122433 6.111755 -6.016931 -5.741135 5.745306 -5.704602 -6.554788 6.529748 -6.347535)
            (520.0 -6.128230 6.140728 -6.077956 -5.751535 5.764983 -5.671439 -6.551956 6.561842 -6.519930)
            (522.5 -6.158598 6.186970 -6.077956 -5.755975 5.790593 -5.671439 -6.589714 6.619766 -6.519930)
            (525.0 -6.188279 6.243480 -6.077956 -5.693655 5.809597 -5.671439 -6.650059 6.702557 -6.519930)
            (527.5 -6.155983 6.323026 -6.077956 -5.561135 5.788755 -5.671439 -6.708510 6.777310 -6.519930)
            (530.0 -6.056630 6.384635 -6.077956 -5.484296 5.727926 -5.671439 -6.723096 6.904391 -6.519930)
            (532.5 -6.039094 6.345230 -6.077956 -5.529511 5.696988 -5.671439 -6.672215 7.021609 -6.519930)
            (535.0 -6.068200 6.288000 -6.077956 -5.600962 5.703544 -5.671439 -6.626787 6.986951 -6.519930)
            (537.5 -6.084657 6.234717 -6.077956 -5.650811 5.716866 -5.671439 -6.591666 6.887061 -6.519930)
            (540.0 -6.092084 6.181734 -6.077956 -5.682675 5.722384 -5.671439 -6.560612 6.778206 -6.519930)
            (542.5 -6.094996 6.135367 -6.077956 -5.700845 5.722037 -5.671439 -6.540424 6.667168 -6.519930)
            (545.0 -6.097431 6.099553 -6.077956 -5.712702 5.720466 -5.671439 -6.530206 6.568990 -6.519930)
            (547.5 -6.099821 6.079945 -6.077956 -5.719373 5.720092 -5.671439 -6.528414 6.508108 -6.519930)
            (550.0 -6.102218 6.072742 -6.077956 -5.723324 5.721353 -5.671439 -6.530097 6.482939 -6.519930)
            (552.5 -6.105923 6.078046 -6.077956 -5.726804 5.725392 -5.671439 -6.534407 6.488204 -6.519930)
            (555.0 -6.111661 6.091336 -6.077956 -5.731896 5.732716 -5.671439 -6.540804 6.505305 -6.519930)
            (557.5 -6.119686 6.110793 -6.077956 -5.739650 5.744751 -5.671439 -6.549663 6.527888 -6.519930)
            )
        )
        (unit_reference (Usage In) (Type Float) (Format Corner 201.608833 186.876288 218.622106) (Description "settled pad level in mV of all 32 units steered together, 50 ohm a leg to 0.7 V"))
        (corner_column (Usage In) (Type Integer) (Format Corner 0 1 2) (Description "unit_step columns of the simulation corner"))
        (ui_diff (Usage In) (Type Float) (Format Corner 0.431 0.486 -0.472) (Description "even less odd unit interval at the pad in ps, signed"))
    )
)
