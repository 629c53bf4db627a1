# Hand figures against the extracted figures of the row switch. The figures
# are those that the switch bench printed in build/signoff/primitives/spec/switch/
# CORNER/run.log, and the sigma is the row row_switch_cascode_mismatch_sigma. The
# model values are the kit model's at the corner for the same geometries.
command = "signoff run signoff/primitives.toml -j 3"
# The kit model is the sizing study's, in build/sizing/model.
model_command = "python3 -m tairo.sizing.study --jobs 3"

[[corner]]
name = "tt_m40"
temp_c = -40
ut = 0.020091312500353
row_switch_cascode = 13206.441006
row_switch_m5 = 2280.7570476
row_switch_pfet = 8049.1781904
cascode_mismatch_sigma_pct = 1.9345616900818405
nfet_avt = 0.00438157457288443
nfet_abeta = 0.0007264418831519304

[[corner.geometry]]
kind = "nfet"
w = 10.0
l = 1.0
vt0 = 0.6438291111833832
n = 1.5326998772990934
n_body = 1.2245212245339687
ispec = 7.816392745571756e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.010201445034881913, 31.375104258583047, 1.2616971489658408, 0.50769375757],
    [0.030353943674902295, 29.66479157243944, 1.2572181562828937, 0.54340463699],
    [0.10027814943332473, 27.57224560889316, 1.2529871449780465, 0.58516099956],
    [0.2987545183323801, 25.19105629790381, 1.249717527623142, 0.6264660282],
    [0.9907435864308705, 20.978685672494496, 1.246357397298481, 0.67819001396],
    [2.9631882809524535, 15.486707823367954, 1.2429542701002512, 0.73855614276],
    [9.840465485767202, 9.285366739363612, 1.2389220280438518, 0.83868737853],
]

[[corner.geometry]]
kind = "nfet"
w = 20.0
l = 2.0
vt0 = 0.6267775971965768
n = 1.4807987521803598
n_body = 1.2238329342142282
ispec = 8.030905412557773e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.010245680387585823, 31.63479033978374, 1.261853342151532, 0.49489871071],
    [0.03046769286279896, 30.258141288611395, 1.2567184988512157, 0.53010039031],
    [0.10058464948134999, 28.53614338912037, 1.251523855686788, 0.57071050149],
    [0.29948529422836084, 26.317324937804116, 1.247425003203739, 0.61037934869],
    [0.9927018413059473, 21.89532776174568, 1.2440683520168894, 0.6598184946],
    [2.9687900847043482, 15.946569576638932, 1.2424518638642965, 0.71795265133],
    [9.86373940479157, 9.334673330893303, 1.2428016858463555, 0.81630499333],
]

[[corner.geometry]]
kind = "nfet"
w = 4.0
l = 0.5
vt0 = 0.6818903329191255
n = 1.5954343477103523
n_body = 1.2081880275207846
ispec = 6.370247120336231e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.010145641944513561, 30.449373209855782, 1.2422600398655852, 0.54040916825],
    [0.030157911481440296, 28.588836646512434, 1.238219486881398, 0.57730306089],
    [0.09955920933041057, 26.4136740083226, 1.2348635331218374, 0.62075469003],
    [0.2964064853892731, 24.114422354372344, 1.2325989081196302, 0.6638924632],
    [0.9817665248235926, 20.177044912357076, 1.230236348165051, 0.71780164185],
    [2.932430487251494, 14.953361568886267, 1.227834011421638, 0.7804575172],
    [9.72006380856569, 8.8689572431173, 1.2265359078275955, 0.88480743025],
]

[[corner.geometry]]
kind = "pfet"
w = 4.0
l = 2.0
vt0 = 1.1565445511253707
n = 1.927333300696632
n_body = 1.2388092580080343
ispec = 7.298560477163214e-07
# ic, gm_id, gms_gm, vgs
table = [
    [0.009884203869204545, 21.068659203892633, 1.271779046479979, 0.9763767466600001],
    [0.029628508832203273, 21.510855224527514, 1.266830230573953, 1.02806251664],
    [0.09874430126255752, 22.152481936512665, 1.261422736188865, 1.08309191492],
    [0.29635906693763636, 21.2641746447877, 1.2569350828601067, 1.13328374039],
    [0.9882990769439501, 17.234644025516747, 1.2526435420655058, 1.19528454705],
    [2.963946830294415, 11.855885304464639, 1.249768167486756, 1.27160007042],
    [9.857865878911598, 6.7628597071600245, 1.2500763109828776, 1.4066949798200001],
]

[[corner]]
name = "ss_85"
temp_c = 85
ut = 0.030862979077852997
row_switch_cascode = 20759.280128
row_switch_m5 = 5280.2730402
row_switch_pfet = 10118.344942
nfet_avt = 0.0043705633137904034
nfet_abeta = 0.000607579834233242

[[corner.geometry]]
kind = "nfet"
w = 10.0
l = 1.0
vt0 = 0.5933153912744062
n = 1.3979266587039594
n_body = 1.2279890046404784
ispec = 1.005667387920401e-05
# ic, gm_id, gms_gm, vgs
table = [
    [0.010327363214468727, 21.115272329740606, 1.2718909877917144, 0.40013256531],
    [0.03068339263223913, 20.419280856590238, 1.2633552366368157, 0.45256525888],
    [0.10120675083286677, 19.60101113153459, 1.2544214943788943, 0.51218253503],
    [0.30105384580091765, 18.33119450210601, 1.2471653731630508, 0.56945119571],
    [0.9964168744421031, 15.298228131437687, 1.2409926797120578, 0.64015267161],
    [2.9735233920468835, 10.93742402636816, 1.2385222065822867, 0.72387046281],
    [9.832194782558298, 5.998855565710916, 1.2449291572828678, 0.8714251759],
]

[[corner.geometry]]
kind = "nfet"
w = 20.0
l = 2.0
vt0 = 0.5673689368446373
n = 1.4056688671240276
n_body = 1.2332974501946357
ispec = 1.063526451446179e-05
# ic, gm_id, gms_gm, vgs
table = [
    [0.010389911138528175, 20.8442090052463, 1.2774318192130767, 0.37333260991],
    [0.030840454500590166, 20.216756653343687, 1.2682386160595978, 0.42633448288],
    [0.10160463481003364, 19.516386842408384, 1.2584200716036757, 0.48632028982],
    [0.30194742932188473, 18.316615642481622, 1.2502913107695564, 0.54366003388],
    [0.9987625786416601, 15.276996371580786, 1.243341574267372, 0.61434782069],
    [2.9804839994244494, 10.845340636334528, 1.2408031777625652, 0.69835456441],
    [9.86315850229781, 5.828647402219943, 1.2490336762351735, 0.84856753365],
]

[[corner.geometry]]
kind = "nfet"
w = 4.0
l = 0.5
vt0 = 0.6259181068985963
n = 1.4187493929233952
n_body = 1.213638288981744
ispec = 7.352623367243679e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.010314140639088533, 20.83507135922449, 1.254956498039167, 0.43007165866],
    [0.030613260223932834, 20.13343261773139, 1.2464363513694439, 0.48318046801],
    [0.1009060929715661, 19.30297506601371, 1.2378770840650049, 0.54364837392],
    [0.2999215030548586, 18.023171531435256, 1.231342351040888, 0.60181864793],
    [0.9909811279822786, 15.028138167387237, 1.2263083309388387, 0.67371893146],
    [2.9502635709099123, 10.782674222645564, 1.225329220883465, 0.75876966151],
    [9.716148804284645, 5.9731894350608075, 1.2351289460230452, 0.90757767004],
]

[[corner.geometry]]
kind = "pfet"
w = 4.0
l = 2.0
vt0 = 0.9664483514321467
n = 1.7667106794574032
n_body = 1.2593164445789988
ispec = 8.300871536839098e-07
# ic, gm_id, gms_gm, vgs
table = [
    [0.009966019756463019, 17.86143431272588, 1.284633072988944, 0.7195863084],
    [0.02985356854039018, 16.209389035639038, 1.2843132401927317, 0.7843211284],
    [0.09936761193681733, 15.3750736008311, 1.2820212207047208, 0.86078546706],
    [0.29779817549631793, 14.538242997771228, 1.2780278225613693, 0.9338577275200001],
    [0.9915556254752269, 12.081349286298298, 1.2728651233183819, 1.02345186777],
    [2.9695041000943267, 8.576459901846297, 1.2689339935228536, 1.1302991315700002],
    [9.851321244291784, 4.952549625347403, 1.2707295074488416, 1.31477291829],
]
