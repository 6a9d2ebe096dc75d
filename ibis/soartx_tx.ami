| Release copy of make ibis at commit 3b8ad98
| make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit
| 3b8ad98. Generated file; do not edit, regenerate with make ibis.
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
            (-80.0 0.000000 0.000649 -0.000423 0.000000 0.000121 -0.000076 0.000000 0.001228 -0.000185)
            (-77.5 0.000000 0.000647 -0.000415 0.000000 0.000121 -0.000074 0.000000 0.001223 -0.000171)
            (-75.0 0.000000 0.000645 -0.000407 0.000000 0.000120 -0.000073 0.000000 0.001220 -0.000156)
            (-72.5 0.000000 0.000642 -0.000398 0.000000 0.000119 -0.000072 0.000000 0.001216 -0.000142)
            (-70.0 0.000000 0.000639 -0.000389 0.000000 0.000118 -0.000071 0.000000 0.001212 -0.000127)
            (-67.5 0.000000 0.000635 -0.000381 0.000000 0.000117 -0.000069 0.000000 0.001207 -0.000113)
            (-65.0 0.000000 0.000632 -0.000373 0.000000 0.000116 -0.000068 0.000000 0.001202 -0.000100)
            (-62.5 0.000000 0.000660 -0.000387 0.000000 0.000099 -0.000053 0.000000 0.001278 -0.000164)
            (-60.0 0.000000 0.000560 -0.000356 0.000000 -0.000043 0.000008 0.000000 0.001157 -0.000102)
            (-57.5 0.000000 0.000226 -0.000041 0.000000 -0.000612 0.000605 0.000000 0.000708 0.000344)
            (-55.0 0.000000 -0.000559 0.000983 0.000000 -0.001543 0.001774 0.000000 -0.000412 0.001766)
            (-52.5 0.000000 -0.001104 0.001654 0.000000 -0.001856 0.002119 0.000000 -0.001342 0.002694)
            (-50.0 0.000000 -0.000836 0.001194 0.000000 -0.000825 0.000660 0.000000 -0.001359 0.002256)
            (-47.5 0.000000 0.000026 0.000073 0.000000 0.001241 -0.002047 0.000000 -0.000617 0.001038)
            (-45.0 0.000000 0.000776 -0.000811 0.000000 0.003026 -0.004340 0.000000 0.000155 0.000066)
            (-42.5 0.000000 0.001279 -0.001356 0.000000 0.003979 -0.005561 0.000000 0.000753 -0.000507)
            (-40.0 0.006432 0.002259 -0.002088 -0.003794 0.004014 -0.005468 0.012210 0.002534 -0.001131)
            (-37.5 0.006553 0.002136 -0.001919 -0.003672 0.003010 -0.003878 0.012006 0.002935 -0.001309)
            (-35.0 0.006700 0.001509 -0.001040 -0.008134 0.004344 -0.005140 0.011868 0.003223 -0.001785)
            (-32.5 0.003677 0.002675 -0.001668 -0.021269 0.013105 -0.015564 0.010726 0.003368 -0.002312)
            (-30.0 -0.004376 0.010646 -0.008732 -0.036902 0.028338 -0.032002 0.003696 0.006628 -0.006053)
            (-27.5 -0.009098 0.022461 -0.015822 -0.043443 0.039344 -0.041639 -0.007154 0.023024 -0.017363)
            (-25.0 -0.008091 0.027446 -0.016820 -0.041891 0.042427 -0.042861 -0.008523 0.046106 -0.022534)
            (-22.5 -0.004077 0.023785 -0.013616 -0.035368 0.038655 -0.037927 -0.001613 0.053575 -0.016756)
            (-20.0 -0.000177 0.018096 -0.010059 -0.028225 0.032868 -0.031641 0.005150 0.046756 -0.009836)
            (-17.5 0.002807 0.012770 -0.006945 -0.021931 0.026623 -0.025159 0.009680 0.034558 -0.004723)
            (-15.0 0.005001 0.008170 -0.003838 -0.016788 0.020807 -0.019021 0.012484 0.023115 -0.000553)
            (-12.5 0.006360 0.005193 -0.001861 -0.013077 0.016842 -0.015014 0.013845 0.015073 0.001613)
            (-10.0 0.007328 0.003757 -0.001367 -0.010043 0.014754 -0.013379 0.014595 0.010069 0.001827)
            (-7.5 0.008345 0.003006 -0.001289 -0.007818 0.014352 -0.013549 0.015365 0.007116 0.001471)
            (-5.0 0.008829 0.002684 -0.001404 -0.009267 0.017648 -0.016912 0.016040 0.004975 0.001319)
            (-2.5 0.005014 0.006347 -0.005216 -0.024545 0.034715 -0.032467 0.014178 0.005305 -0.001137)
            (0.0 -0.001736 0.027590 -0.023685 -0.087124 0.097345 -0.088185 0.028831 0.016381 -0.011200)
            (2.5 -0.105823 0.128102 -0.110889 -0.345282 0.356129 -0.328929 -0.028015 0.071056 -0.056526)
            (5.0 -0.415282 0.422276 -0.374807 -0.980165 0.984949 -0.947627 -0.196307 0.243409 -0.199109)
            (7.5 -1.183727 1.164422 -1.072636 -1.987412 1.987511 -1.962280 -0.592632 0.620186 -0.517239)
            (10.0 -2.467820 2.456092 -2.329786 -3.110634 3.116599 -3.108709 -1.471891 1.454911 -1.233045)
            (12.5 -3.752333 3.781590 -3.638974 -4.034683 4.051114 -4.045587 -2.906391 2.908977 -2.576888)
            (15.0 -4.710973 4.761838 -4.617441 -4.711061 4.734099 -4.721237 -4.246299 4.305407 -3.940388)
            (17.5 -5.288729 5.326788 -5.193987 -5.126021 5.147286 -5.125091 -5.152774 5.219705 -4.882342)
            (20.0 -5.659685 5.671847 -5.553136 -5.398210 5.412677 -5.383544 -5.760833 5.792425 -5.502983)
            (22.5 -5.870002 5.853951 -5.747712 -5.558208 5.563349 -5.529955 -6.115708 6.091468 -5.850836)
            (25.0 -6.001935 5.961084 -5.864740 -5.662258 5.658237 -5.622055 -6.340658 6.261232 -6.062268)
            (27.5 -6.074515 6.016751 -5.927000 -5.722518 5.712337 -5.674538 -6.465709 6.345904 -6.175344)
            (30.0 -6.118624 6.050887 -5.965232 -5.760797 5.747846 -5.708940 -6.542635 6.400075 -6.244379)
            (32.5 -6.142823 6.072009 -5.987406 -5.784066 5.771600 -5.731736 -6.584697 6.437388 -6.282490)
            (35.0 -6.158891 6.089256 -6.003771 -5.802504 5.792337 -5.751717 -6.611212 6.468093 -6.309026)
            (37.5 -6.170963 6.106134 -6.019302 -5.820471 5.814499 -5.773689 -6.629172 6.495189 -6.333891)
            (40.0 -6.168837 6.128569 -6.041397 -5.843646 5.842574 -5.802602 -6.617280 6.525489 -6.364709)
            (42.5 -6.190743 6.163682 -6.079234 -5.853252 5.878831 -5.832981 -6.635824 6.564710 -6.407011)
            (45.0 -6.200729 6.216460 -6.123726 -5.803667 5.902580 -5.821641 -6.660048 6.611903 -6.451687)
            (47.5 -6.126630 6.271440 -6.118612 -5.705225 5.877996 -5.744572 -6.662178 6.657672 -6.475700)
            (50.0 -5.974705 6.248364 -6.002890 -5.647243 5.821648 -5.670018 -6.559465 6.709444 -6.433156)
            (52.5 -5.883116 6.159273 -5.878884 -5.664908 5.793233 -5.665309 -6.338871 6.656871 -6.237028)
            (55.0 -5.853837 6.101352 -5.829462 -5.701549 5.792016 -5.689218 -6.157062 6.536068 -6.020342)
            (57.5 -5.866125 6.085582 -5.844090 -5.731382 5.799720 -5.712083 -6.099214 6.485424 -5.966131)
            (60.0 -5.892050 6.080871 -5.872558 -5.752661 5.805139 -5.727484 -6.111008 6.469762 -5.996712)
            (62.5 -5.921478 6.078679 -5.898560 -5.766802 5.807374 -5.735906 -6.158872 6.460632 -6.051974)
            (65.0 -5.948497 6.075949 -5.917647 -5.777277 5.807933 -5.740847 -6.212048 6.447990 -6.098448)
            (67.5 -5.969293 6.073282 -5.929431 -5.783746 5.807831 -5.743852 -6.257683 6.436169 -6.129410)
            (70.0 -5.984832 6.071623 -5.937504 -5.787328 5.807938 -5.746426 -6.294233 6.431247 -6.151211)
            (72.5 -5.996754 6.072749 -5.943646 -5.790468 5.810391 -5.750626 -6.322103 6.435156 -6.165605)
            (75.0 -6.008185 6.077515 -5.950650 -5.796306 5.817018 -5.758737 -6.346049 6.444237 -6.178982)
            (77.5 -6.020106 6.086609 -5.960952 -5.806430 5.829621 -5.773057 -6.368415 6.457389 -6.197691)
            (80.0 -6.012335 6.104932 -5.980844 -5.822958 5.851288 -5.797091 -6.351331 6.480472 -6.227642)
            (82.5 -6.038309 6.137686 -6.017995 -5.829769 5.883643 -5.824588 -6.381285 6.515626 -6.272816)
            (85.0 -6.053023 6.189722 -6.062994 -5.778533 5.905076 -5.811601 -6.418130 6.561478 -6.322817)
            (87.5 -5.983981 6.244882 -6.059049 -5.679348 5.879029 -5.733715 -6.433259 6.607827 -6.353490)
            (90.0 -5.837372 6.222122 -5.944722 -5.621271 5.821580 -5.658822 -6.343095 6.661064 -6.317493)
            (92.5 -5.751244 6.133089 -5.822080 -5.639262 5.792240 -5.654020 -6.134183 6.609647 -6.126717)
            (95.0 -5.727368 6.075046 -5.773911 -5.676391 5.790192 -5.677913 -5.963482 6.489400 -5.914473)
            (97.5 -5.744838 6.059067 -5.789641 -5.706797 5.797184 -5.700807 -5.916067 6.438757 -5.863895)
            (100.0 -5.775715 6.054155 -5.819114 -5.728674 5.801990 -5.716258 -5.937729 6.422877 -5.897658)
            (102.5 -5.809817 6.051810 -5.846039 -5.743420 5.803725 -5.724756 -5.994782 6.413454 -5.955720)
            (105.0 -5.841299 6.048975 -5.866008 -5.754496 5.803869 -5.729790 -6.056623 6.400534 -6.004768)
            (107.5 -5.866312 6.046255 -5.878632 -5.761556 5.803439 -5.732907 -6.110291 6.388475 -6.038065)
            (110.0 -5.885883 6.044576 -5.887520 -5.765718 5.803280 -5.735604 -6.154395 6.383360 -6.062050)
            (112.5 -5.901626 6.045699 -5.894429 -5.769423 5.805523 -5.739929 -6.189272 6.387033 -6.078399)
            (115.0 -5.916691 6.050468 -5.902140 -5.775806 5.811975 -5.748155 -6.219786 6.395818 -6.093511)
            (117.5 -5.932062 6.059587 -5.913098 -5.786451 5.824428 -5.762575 -6.248329 6.408726 -6.113828)
            (120.0 -5.927564 6.077964 -5.933616 -5.803469 5.845971 -5.786700 -6.237069 6.431701 -6.145373)
            (122.5 -5.956625 6.110828 -5.971418 -5.810732 5.878246 -5.814316 -6.272465 6.466939 -6.192239)
            (125.0 -5.974290 6.163040 -6.017138 -5.759941 5.899644 -5.801507 -6.314458 6.513050 -6.244078)
            (127.5 -5.908094 6.218424 -6.014005 -5.661221 5.873596 -5.723860 -6.334441 6.559815 -6.276704)
            (130.0 -5.764263 6.195898 -5.900560 -5.603639 5.816168 -5.649231 -6.248829 6.613574 -6.242690)
            (132.5 -5.680830 6.107085 -5.778809 -5.622138 5.786855 -5.644681 -6.044178 6.562671 -6.053842)
            (135.0 -5.659564 6.049248 -5.731490 -5.659768 5.784832 -5.668800 -5.877559 6.442873 -5.843446)
            (137.5 -5.679508 6.033460 -5.747992 -5.690653 5.791846 -5.691885 -5.834009 6.392612 -5.794592)
            (140.0 -5.712743 6.028731 -5.778177 -5.712986 5.796669 -5.707502 -5.859346 6.377082 -5.829969)
            (142.5 -5.749064 6.026562 -5.805756 -5.728160 5.798422 -5.716145 -5.919836 6.367988 -5.889521)
            (145.0 -5.782664 6.023899 -5.826344 -5.739644 5.798581 -5.721312 -5.984931 6.355391 -5.939976)
            (147.5 -5.809676 6.021349 -5.839553 -5.747090 5.798168 -5.724550 -6.041633 6.343647 -5.974588)
            (150.0 -5.831157 6.019838 -5.849005 -5.751622 5.798025 -5.727361 -6.088601 6.338843 -5.999828)
            (152.5 -5.848706 6.021124 -5.856444 -5.755677 5.800283 -5.731789 -6.126158 6.342810 -6.017355)
            (155.0 -5.865488 6.026051 -5.864644 -5.762391 5.806748 -5.740103 -6.159204 6.351874 -6.033561)
            (157.5 -5.882487 6.035319 -5.876053 -5.773346 5.819209 -5.754595 -6.190132 6.365056 -6.054897)
            (160.0 -5.871442 6.054488 -5.897422 -5.788854 5.840876 -5.778856 -6.167217 6.389534 -6.087603)
            (162.5 -5.901985 6.087489 -5.935651 -5.796388 5.873154 -5.806544 -6.204748 6.425046 -6.135444)
            (165.0 -5.921081 6.139843 -5.981844 -5.745877 5.894565 -5.793847 -6.248760 6.471447 -6.188306)
            (167.5 -5.856289 6.195380 -5.979249 -5.647464 5.868546 -5.716349 -6.270662 6.518523 -6.222011)
            (170.0 -5.713844 6.173021 -5.866390 -5.590210 5.811159 -5.641888 -6.186878 6.572616 -6.189119)
            (172.5 -5.631768 6.084388 -5.745236 -5.609041 5.781891 -5.637500 -5.983974 6.522059 -6.001412)
            (175.0 -5.611819 6.026732 -5.698489 -5.646993 5.779909 -5.661765 -5.819053 6.402614 -5.792145)
            (177.5 -5.633013 6.011119 -5.715519 -5.678178 5.786956 -5.684972 -5.777134 6.352706 -5.744372)
            (180.0 -5.667440 6.006555 -5.746195 -5.700794 5.791809 -5.700697 -5.804037 6.337528 -5.780775)
            (182.5 -5.704884 6.004543 -5.774229 -5.716230 5.793585 -5.709434 -5.866009 6.328775 -5.841293)
            (185.0 -5.739558 6.002032 -5.795251 -5.727964 5.793767 -5.714687 -5.932516 6.316511 -5.892670)
            (187.5 -5.767587 5.999628 -5.808874 -5.735644 5.793374 -5.718004 -5.990547 6.305089 -5.928156)
            (190.0 -5.790043 5.998259 -5.818727 -5.740401 5.793249 -5.720889 -6.038780 6.300596 -5.954242)
            (192.5 -5.808518 5.999684 -5.826544 -5.744666 5.795524 -5.725384 -6.077532 6.304865 -5.972573)
            (195.0 -5.826181 6.004742 -5.835096 -5.751577 5.802001 -5.733753 -6.111714 6.314220 -5.989537)
            (197.5 -5.844013 6.014133 -5.846831 -5.762713 5.814469 -5.748291 -6.143719 6.327682 -6.011585)
            (200.0 -5.833758 6.033416 -5.868510 -5.778386 5.836139 -5.772588 -6.121816 6.352423 -6.044974)
            (202.5 -5.865053 6.066528 -5.907057 -5.786078 5.868419 -5.800323 -6.160290 6.388179 -6.093506)
            (205.0 -5.884883 6.118994 -5.953601 -5.735739 5.889841 -5.787697 -6.205201 6.434820 -6.147091)
            (207.5 -5.820821 6.174653 -5.951403 -5.637520 5.863851 -5.710298 -6.227966 6.482137 -6.181556)
            (210.0 -5.679110 6.152434 -5.838980 -5.580478 5.806503 -5.635952 -6.145016 6.536479 -6.149457)
            (212.5 -5.597761 6.063955 -5.718267 -5.599524 5.777277 -5.631677 -5.942927 6.486190 -5.962562)
            (215.0 -5.578522 6.006455 -5.671947 -5.637681 5.775334 -5.656045 -5.778809 6.367027 -5.754100)
            (217.5 -5.600392 5.990992 -5.689374 -5.669057 5.782413 -5.679340 -5.737674 6.317416 -5.707101)
            (220.0 -5.635462 5.986570 -5.720421 -5.691849 5.787291 -5.695142 -5.765336 6.302534 -5.744246)
            (222.5 -5.673514 5.984690 -5.748803 -5.707449 5.789090 -5.703946 -5.828032 6.294072 -5.805465)
            (225.0 -5.708769 5.982305 -5.770158 -5.719336 5.789290 -5.709260 -5.895234 6.282090 -5.857519)
            (227.5 -5.737350 5.980023 -5.784101 -5.727162 5.788914 -5.712634 -5.953923 6.270939 -5.893652)
            (230.0 -5.760337 5.978773 -5.794265 -5.732056 5.788806 -5.715572 -6.002786 6.266707 -5.920366)
            (232.5 -5.779318 5.980312 -5.802377 -5.736451 5.791095 -5.720114 -6.042138 6.271228 -5.939301)
            (235.0 -5.797460 5.985479 -5.811206 -5.743482 5.797582 -5.728524 -6.076895 6.280829 -5.956838)
            (237.5 -5.815746 5.994969 -5.823198 -5.754725 5.810055 -5.743094 -6.109444 6.294523 -5.979428)
            (240.0 -5.797828 6.014993 -5.845547 -5.768698 5.831846 -5.767493 -6.074153 6.320706 -6.013526)
            (242.5 -5.829552 6.048190 -5.884338 -5.776484 5.864127 -5.795257 -6.113147 6.356652 -6.062575)
            (245.0 -5.849810 6.100746 -5.931151 -5.726256 5.885561 -5.782680 -6.158558 6.403477 -6.116700)
            (247.5 -5.786189 6.156507 -5.929256 -5.628175 5.859597 -5.705350 -6.181815 6.450980 -6.151731)
            (250.0 -5.644939 6.134406 -5.817162 -5.571290 5.802286 -5.631086 -6.099355 6.505515 -6.120222)
            (252.5 -5.564063 6.046058 -5.696785 -5.590496 5.773100 -5.626893 -5.897766 6.455436 -5.933930)
            (255.0 -5.545289 5.988692 -5.650790 -5.628805 5.771192 -5.651337 -5.734160 6.336499 -5.726066)
            (257.5 -5.567600 5.973355 -5.668520 -5.660316 5.778299 -5.674697 -5.693540 6.287126 -5.679642)
            (260.0 -5.603088 5.969052 -5.699854 -5.683231 5.783201 -5.690556 -5.721709 6.272485 -5.717337)
            (262.5 -5.641530 5.967282 -5.728506 -5.698942 5.785019 -5.699410 -5.784892 6.264257 -5.779082)
            (265.0 -5.677158 5.965001 -5.750121 -5.710933 5.785237 -5.704771 -5.852562 6.252502 -5.831643)
            (267.5 -5.706093 5.962819 -5.764314 -5.718856 5.784876 -5.708186 -5.911696 6.241568 -5.868265)
            (270.0 -5.729421 5.961667 -5.774721 -5.723842 5.784782 -5.711163 -5.960987 6.237545 -5.895456)
            (272.5 -5.748727 5.963300 -5.783066 -5.728322 5.787082 -5.715740 -6.000748 6.242266 -5.914850)
            (275.0 -5.767175 5.968554 -5.792112 -5.735429 5.793577 -5.724181 -6.035898 6.252061 -5.932825)
            (277.5 -5.785746 5.978124 -5.804309 -5.746738 5.806055 -5.738774 -6.068818 6.265937 -5.955832)
            (280.0 -5.768094 5.998220 -5.826855 -5.760767 5.827845 -5.763192 -6.033869 6.292287 -5.990335)
            (282.5 -5.800075 6.031488 -5.865846 -5.768607 5.860127 -5.790979 -6.073179 6.328383 -6.039796)
            (285.0 -5.820593 6.084118 -5.912878 -5.718452 5.881571 -5.778437 -6.118896 6.375353 -6.094350)
            (287.5 -5.757249 6.139966 -5.911229 -5.620468 5.855632 -5.701159 -6.142458 6.423003 -6.129828)
            (290.0 -5.616299 6.117968 -5.799399 -5.563698 5.798358 -5.626957 -6.060311 6.477694 -6.098783)
            (292.5 -5.535739 6.029737 -5.679291 -5.583020 5.769209 -5.622828 -5.859051 6.427786 -5.912962)
            (295.0 -5.517277 5.972488 -5.633557 -5.621438 5.767335 -5.647332 -5.695790 6.309037 -5.705562)
            (297.5 -5.539884 5.957262 -5.651532 -5.653044 5.774469 -5.670744 -5.655524 6.259865 -5.659584)
            (300.0 -5.575648 5.953062 -5.683099 -5.676044 5.779392 -5.686649 -5.684045 6.245425 -5.697708)
            (302.5 -5.614348 5.951386 -5.711972 -5.691831 5.781227 -5.695543 -5.747567 6.237393 -5.759863)
            (305.0 -5.650222 5.949196 -5.733800 -5.703893 5.781461 -5.700940 -5.815565 6.225828 -5.812822)
            (307.5 -5.679390 5.947099 -5.748199 -5.711881 5.781114 -5.704390 -5.875011 6.215074 -5.849829)
            (310.0 -5.702944 5.946030 -5.758807 -5.716929 5.781033 -5.707398 -5.924600 6.211222 -5.877396)
            (312.5 -5.722463 5.947742 -5.767344 -5.721465 5.783344 -5.712004 -5.964650 6.216110 -5.897154)
            (315.0 -5.741111 5.953069 -5.776572 -5.728621 5.789846 -5.720468 -6.000077 6.226064 -5.915477)
            (317.5 -5.759865 5.962704 -5.788940 -5.739971 5.802325 -5.735081 -6.033257 6.240089 -5.938817)
            (320.0 -5.734292 5.983508 -5.812075 -5.752235 5.824235 -5.759590 -5.984645 6.267800 -5.973831)
            (322.5 -5.766455 6.016832 -5.851227 -5.760107 5.856517 -5.787393 -6.024216 6.304012 -6.023610)
            (325.0 -5.787167 6.069523 -5.898434 -5.710006 5.877971 -5.774879 -6.070189 6.351095 -6.078494)
            (327.5 -5.724042 6.125443 -5.896977 -5.612105 5.852056 -5.697640 -6.094014 6.398862 -6.114316)
            (330.0 -5.583346 6.103534 -5.785355 -5.555437 5.794814 -5.623486 -6.012145 6.453677 -6.083625)
            (332.5 -5.503062 6.015402 -5.665456 -5.574864 5.765699 -5.619408 -5.811193 6.403910 -5.898162)
            (335.0 -5.484876 5.958255 -5.619926 -5.613378 5.763855 -5.643958 -5.648265 6.285314 -5.691114)
            (337.5 -5.507740 5.943124 -5.638095 -5.645064 5.771013 -5.667412 -5.608350 6.236307 -5.645473)
            (340.0 -5.543744 5.939010 -5.669846 -5.668135 5.775956 -5.683354 -5.637222 6.222034 -5.683921)
            (342.5 -5.582663 5.937414 -5.698894 -5.683982 5.777806 -5.692280 -5.701083 6.214163 -5.746386)
            (345.0 -5.618743 5.935298 -5.720892 -5.696099 5.778053 -5.697706 -5.769407 6.202752 -5.799647)
            (347.5 -5.648107 5.933272 -5.735455 -5.704137 5.777719 -5.701183 -5.829164 6.192146 -5.836946)
            (350.0 -5.671849 5.932272 -5.746224 -5.709232 5.777648 -5.704216 -5.879050 6.188435 -5.864801)
            (352.5 -5.691548 5.934050 -5.754915 -5.713811 5.779968 -5.708844 -5.919387 6.193457 -5.884837)
            (355.0 -5.710361 5.939436 -5.764289 -5.721001 5.786476 -5.717329 -5.955089 6.203540 -5.903427)
            (357.5 -5.729262 5.949124 -5.776796 -5.732375 5.798957 -5.731957 -5.988524 6.217684 -5.927023)
            (360.0 -5.703822 5.969976 -5.800065 -5.744655 5.820864 -5.756478 -5.940143 6.245502 -5.962289)
            (362.5 -5.736114 6.003345 -5.839353 -5.752546 5.853146 -5.784295 -5.979921 6.281809 -6.012326)
            (365.0 -5.756967 6.056088 -5.886707 -5.702483 5.874609 -5.771801 -6.026099 6.328985 -6.067477)
            (367.5 -5.694010 6.112071 -5.885411 -5.604648 5.848715 -5.694595 -6.050136 6.376849 -6.103574)
            (370.0 -5.553513 6.090240 -5.773959 -5.548064 5.791505 -5.620481 -5.968495 6.431769 -6.073168)
            (372.5 -5.473453 6.002198 -5.654233 -5.567577 5.762422 -5.616444 -5.767800 6.382122 -5.887988)
            (375.0 -5.455491 5.945141 -5.608871 -5.606168 5.760606 -5.641035 -5.605154 6.263660 -5.681217)
            (377.5 -5.478563 5.930094 -5.627199 -5.637919 5.767786 -5.664524 -5.565538 6.214797 -5.635840)
            (380.0 -5.514758 5.926057 -5.659103 -5.661043 5.772746 -5.680497 -5.594711 6.200668 -5.674541)
            (382.5 -5.553850 5.924530 -5.688298 -5.676936 5.774611 -5.689450 -5.658863 6.192938 -5.737250)
            (385.0 -5.590094 5.922480 -5.710438 -5.689095 5.774870 -5.694902 -5.727467 6.181662 -5.790749)
            (387.5 -5.619612 5.920516 -5.725140 -5.697170 5.774546 -5.698401 -5.787490 6.171183 -5.828279)
            (390.0 -5.643504 5.919575 -5.736044 -5.702301 5.774486 -5.701457 -5.837631 6.167593 -5.856361)
            (392.5 -5.663343 5.921410 -5.744865 -5.706909 5.776813 -5.706104 -5.878213 6.172732 -5.876618)
            (395.0 -5.682284 5.926848 -5.754363 -5.714123 5.783326 -5.714605 -5.914152 6.182925 -5.895420)
            (397.5 -5.701296 5.936580 -5.766988 -5.725512 5.795808 -5.729247 -5.947806 6.197171 -5.919221)
            (400.0 -5.667864 5.958119 -5.790795 -5.736002 5.817833 -5.753855 -5.885719 6.226307 -5.954876)
            (402.5 -5.700272 5.991526 -5.830192 -5.743902 5.850114 -5.781682 -5.925716 6.262690 -6.005106)
            (405.0 -5.721257 6.044310 -5.877662 -5.693873 5.871585 -5.769206 -5.972110 6.309941 -6.060458)
            (407.5 -5.658466 6.100347 -5.876492 -5.596103 5.845711 -5.692024 -5.996376 6.357885 -6.096763)
            (410.0 -5.518177 6.078582 -5.765174 -5.539606 5.788528 -5.617942 -5.914984 6.412892 -6.066568)
            (412.5 -5.438355 5.990618 -5.645581 -5.559207 5.759473 -5.613940 -5.714577 6.363346 -5.881599)
            (415.0 -5.420631 5.933639 -5.600349 -5.597877 5.757683 -5.638564 -5.552250 6.244997 -5.675032)
            (417.5 -5.443923 5.918664 -5.618802 -5.629691 5.764881 -5.662081 -5.512978 6.196256 -5.629848)
            (420.0 -5.480317 5.914693 -5.650825 -5.652867 5.769857 -5.678080 -5.542495 6.182249 -5.668735)
            (422.5 -5.519589 5.913224 -5.680135 -5.668803 5.771734 -5.687056 -5.606981 6.174637 -5.731622)
            (425.0 -5.556000 5.911229 -5.702388 -5.680999 5.772004 -5.692528 -5.675906 6.163474 -5.785295)
            (427.5 -5.585676 5.909317 -5.717198 -5.689108 5.771689 -5.696046 -5.736232 6.153103 -5.822995)
            (430.0 -5.609720 5.908426 -5.728209 -5.694270 5.771637 -5.699119 -5.786664 6.149615 -5.851245)
            (432.5 -5.629703 5.910308 -5.737133 -5.698904 5.773971 -5.703783 -5.827526 6.154850 -5.871665)
            (435.0 -5.648772 5.915788 -5.746729 -5.706137 5.780488 -5.712298 -5.863734 6.165135 -5.890624)
            (437.5 -5.667895 5.925556 -5.759448 -5.717533 5.792970 -5.726951 -5.897635 6.179465 -5.914578)
            (440.0 -5.634558 5.947127 -5.783348 -5.728022 5.814992 -5.751567 -5.835767 6.208674 -5.950384)
            (442.5 -5.667061 5.980565 -5.822838 -5.735926 5.847271 -5.779403 -5.875957 6.245123 -6.000772)
            (445.0 -5.688157 6.033386 -5.870406 -5.685923 5.868749 -5.766941 -5.922544 6.292440 -6.056285)
            (447.5 -5.625509 6.089469 -5.869343 -5.588210 5.842893 -5.689782 -5.947014 6.340453 -6.092756)
            (450.0 -5.485403 6.067765 -5.758135 -5.531789 5.785736 -5.615727 -5.865846 6.395537 -6.062730)
            (452.5 -5.405792 5.979871 -5.638652 -5.551469 5.756708 -5.611755 -5.665700 6.346082 -5.877926)
            (455.0 -5.388281 5.922963 -5.593528 -5.590208 5.754941 -5.636407 -5.503663 6.227835 -5.671519)
            (457.5 -5.411769 5.908054 -5.612084 -5.622076 5.762158 -5.659949 -5.464704 6.179203 -5.626484)
            (460.0 -5.448340 5.904142 -5.644208 -5.645297 5.767148 -5.675971 -5.494536 6.165307 -5.665514)
            (462.5 -5.487769 5.902726 -5.673614 -5.661268 5.769035 -5.684966 -5.559326 6.157801 -5.728539)
            (465.0 -5.524327 5.900779 -5.695962 -5.673496 5.769315 -5.690457 -5.628543 6.146741 -5.782347)
            (467.5 -5.554142 5.898914 -5.710864 -5.681632 5.769008 -5.693991 -5.689146 6.136465 -5.820180)
            (470.0 -5.578319 5.898067 -5.721966 -5.686819 5.768964 -5.697080 -5.739842 6.133068 -5.848561)
            (472.5 -5.598427 5.899990 -5.730977 -5.691474 5.771304 -5.701758 -5.780960 6.138390 -5.869108)
            (475.0 -5.617607 5.905507 -5.740657 -5.698719 5.777823 -5.710285 -5.817412 6.148757 -5.888191)
            (477.5 -5.636824 5.915307 -5.753457 -5.710120 5.790305 -5.724948 -5.851538 6.163162 -5.912265)
            (480.0 -5.595476 5.937554 -5.777859 -5.718807 5.812445 -5.749648 -5.775968 6.193664 -5.948377)
            (482.5 -5.628078 5.971017 -5.817421 -5.726709 5.844722 -5.777491 -5.816377 6.230167 -5.998876)
            (485.0 -5.649292 6.023868 -5.865065 -5.676733 5.866206 -5.765041 -5.863182 6.277538 -6.054504)
            (487.5 -5.586802 6.079991 -5.864083 -5.579081 5.840366 -5.687899 -5.887884 6.325610 -6.091093)
            (490.0 -5.446902 6.058339 -5.752957 -5.522746 5.783231 -5.613867 -5.806973 6.380760 -6.061185)
            (492.5 -5.367531 5.970507 -5.633557 -5.542512 5.754228 -5.609919 -5.607127 6.331382 -5.876497)
            (495.0 -5.350261 5.913660 -5.588513 -5.581326 5.752481 -5.634594 -5.445428 6.213222 -5.670199)
            (497.5 -5.373969 5.898807 -5.607147 -5.613253 5.759713 -5.658157 -5.406835 6.164684 -5.625266)
            (500.0 -5.410739 5.894945 -5.639347 -5.636520 5.764715 -5.674197 -5.437034 6.150883 -5.664393)
            (502.5 -5.450344 5.893574 -5.668827 -5.652528 5.766613 -5.683209 -5.502179 6.143468 -5.727512)
            (505.0 -5.487067 5.891669 -5.691246 -5.664787 5.766900 -5.688714 -5.571737 6.132494 -5.781412)
            (507.5 -5.517035 5.889842 -5.706219 -5.672952 5.766601 -5.692262 -5.632662 6.122299 -5.819335)
            (510.0 -5.541360 5.889033 -5.717389 -5.678163 5.766562 -5.695364 -5.683665 6.118980 -5.847806)
            (512.5 -5.561607 5.890992 -5.726467 -5.682838 5.768907 -5.700053 -5.725079 6.124376 -5.868441)
            (515.0 -5.580910 5.896539 -5.736211 -5.690095 5.775428 -5.708590 -5.761815 6.134812 -5.887608)
            (517.5 -5.600229 5.906364 -5.749074 -5.701496 5.787909 -5.723261 -5.796201 6.149278 -5.911766)
            (520.0 -5.558968 5.928633 -5.721389 -5.710175 5.810046 -5.691878 -5.720860 6.179835 -5.864227)
            (522.5 -5.591656 5.962117 -5.721389 -5.718073 5.842321 -5.691878 -5.761470 6.216387 -5.864227)
            (525.0 -5.612976 6.014995 -5.721389 -5.668119 5.863810 -5.691878 -5.808475 6.263807 -5.864227)
            (527.5 -5.550629 6.071155 -5.721389 -5.570523 5.837985 -5.691878 -5.833390 6.311932 -5.864227)
            (530.0 -5.410919 6.049551 -5.721389 -5.514265 5.780872 -5.691878 -5.752715 6.367141 -5.864227)
            (532.5 -5.331769 5.961775 -5.721389 -5.534111 5.751891 -5.691878 -5.553147 6.317834 -5.864227)
            (535.0 -5.314724 5.904986 -5.721389 -5.572995 5.750163 -5.691878 -5.391760 6.199754 -5.864227)
            (537.5 -5.338635 5.890184 -5.721389 -5.604974 5.757410 -5.691878 -5.353505 6.151303 -5.864227)
            (540.0 -5.375588 5.886369 -5.721389 -5.628283 5.762424 -5.691878 -5.384044 6.137589 -5.864227)
            (542.5 -5.415355 5.885039 -5.721389 -5.644324 5.764330 -5.691878 -5.449518 6.130257 -5.864227)
            (545.0 -5.452227 5.883172 -5.721389 -5.656611 5.764625 -5.691878 -5.519391 6.119362 -5.864227)
            (547.5 -5.482336 5.881380 -5.721389 -5.664799 5.764331 -5.691878 -5.580614 6.109243 -5.864227)
            (550.0 -5.506797 5.880605 -5.721389 -5.670032 5.764299 -5.691878 -5.631902 6.105994 -5.864227)
            (552.5 -5.527171 5.882595 -5.721389 -5.674724 5.766647 -5.691878 -5.673590 6.111457 -5.864227)
            (555.0 -5.546584 5.888171 -5.721389 -5.681990 5.773171 -5.691878 -5.710589 6.121956 -5.864227)
            (557.5 -5.565995 5.898019 -5.721389 -5.693390 5.785651 -5.691878 -5.745215 6.136480 -5.864227)
            )
        )
        (unit_reference (Usage In) (Type Float) (Format Corner 198.868749 187.668207 213.279249) (Description "settled pad level in mV of all 32 units steered together, 50 ohm a leg to 0.7 V"))
        (corner_column (Usage In) (Type Integer) (Format Corner 0 1 2) (Description "unit_step columns of the simulation corner"))
        (ui_diff (Usage In) (Type Float) (Format Corner 0.431 0.486 -0.472) (Description "even less odd unit interval at the pad in ps, signed"))
    )
)
