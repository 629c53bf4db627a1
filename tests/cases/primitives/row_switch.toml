# Hand figures against the extracted figures of the row switch. The figures
# are those that the switch bench printed in build/signoff/primitives/spec/switch/
# CORNER/run.log, and the sigma is the row row_switch_cascode_mismatch_sigma. The
# model values are the kit model's at the corner for the same geometries.
command = "signoff run signoff/primitives.toml"
# The kit model ran as two commands, tt_m40 first, then the other five corners.
model_command = "python3 -m tairo.kit_model tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85 --runs runs/kit_model --jobs 2"

[[corner]]
name = "tt_m40"
temp_c = -40
ut = 0.020091312500353
row_switch_cascode = 20042.980264
row_switch_m5 = 2280.7570476
row_switch_pfet = 8049.1781902
cascode_mismatch_sigma_pct = 4.258339696039395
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
    [0.010201445084393244, 31.375104250529656, 1.2616971489544422, 0.50769375773],
    [0.03035394367618166, 29.664791572032083, 1.2572181562900766, 0.543404637],
    [0.10027814943332473, 27.57224560889316, 1.252987144977584, 0.58516099956],
    [0.2987545183323801, 25.19105629790381, 1.249717527623142, 0.6264660282],
    [0.9907435864308705, 20.978685672494496, 1.2463573972984192, 0.67819001396],
    [2.9631882809524535, 15.486707823367954, 1.2429542701002512, 0.73855614276],
    [9.840465485767202, 9.285366739363612, 1.2389220280438518, 0.83868737853],
]

[[corner.geometry]]
kind = "nfet"
w = 4.0
l = 0.5
vt0 = 0.6818903329191255
n = 1.5954343477103523
n_body = 1.2081880275188195
ispec = 6.370247120336231e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.01014564194561242, 30.44937320965239, 1.2422600398623065, 0.54040916826],
    [0.030157911481440296, 28.58883664703296, 1.2382194868770608, 0.57730306089],
    [0.09955920933198038, 26.41367400790612, 1.2348635331218374, 0.62075469003],
    [0.2964064853892731, 24.114422354372344, 1.2325989081196302, 0.6638924632],
    [0.9817665248235926, 20.177044912357076, 1.230236348165051, 0.71780164185],
    [2.932430487251494, 14.953361568886267, 1.2278340114180581, 0.7804575172],
    [9.72006380856569, 8.8689572431173, 1.2265359078275955, 0.88480743025],
]

[[corner.geometry]]
kind = "pfet"
w = 4.0
l = 2.0
vt0 = 1.1565445507020724
n = 1.9273332983037812
n_body = 1.2388092580306918
ispec = 7.298560427049164e-07
# ic, gm_id, gms_gm, vgs
table = [
    [0.009884203930632753, 21.06865920375716, 1.2717790464800969, 0.9763767466300001],
    [0.029628509032901013, 21.51085522420481, 1.266830230559488, 1.02806251664],
    [0.09874430193919463, 22.152481936820042, 1.2614227361826011, 1.08309191492],
    [0.296359068958823, 21.26417464577079, 1.2569350828601067, 1.13328374039],
    [0.9882990837161991, 17.23464402575568, 1.2526435420574618, 1.19528454705],
    [2.963946850645741, 11.855885304464639, 1.249768167486756, 1.27160007042],
    [9.857865946598588, 6.7628597071600245, 1.2500763109828776, 1.4066949798200001],
]

[[corner]]
name = "ss_85"
temp_c = 85
ut = 0.030862979077852997
row_switch_cascode = 33162.318662
row_switch_m5 = 5280.2730402
row_switch_pfet = 10118.344941
nfet_avt = 0.0043705633137904034
nfet_abeta = 0.000607579834233242

[[corner.geometry]]
kind = "nfet"
w = 10.0
l = 1.0
vt0 = 0.5933153912508845
n = 1.3979266586242516
n_body = 1.227989004642319
ispec = 1.0056673875563135e-05
# ic, gm_id, gms_gm, vgs
table = [
    [0.0103273632182076, 21.11527233070345, 1.2718909877934523, 0.40013256531],
    [0.030683392642353244, 20.41928085627975, 1.2633552366331666, 0.45256525888],
    [0.10120675086950723, 19.60101113153459, 1.2544214943788943, 0.51218253503],
    [0.30105384590990986, 18.33119450210601, 1.2471653731630508, 0.56945119571],
    [0.9964168748028416, 15.298228131437687, 1.2409926797120578, 0.64015267161],
    [2.973523393123405, 10.93742402636816, 1.2385222065822867, 0.72387046281],
    [9.832194786117904, 5.998855565710916, 1.2449291572828678, 0.8714251759],
]

[[corner.geometry]]
kind = "nfet"
w = 4.0
l = 0.5
vt0 = 0.6259181069177903
n = 1.4187493930053732
n_body = 1.213638288980357
ispec = 7.3526233692924475e-06
# ic, gm_id, gms_gm, vgs
table = [
    [0.010314140636622572, 20.83507135840027, 1.254956498045496, 0.43007165866],
    [0.030613260215402612, 20.13343261728712, 1.2464363513746612, 0.48318046801],
    [0.10090609294344915, 19.30297506601371, 1.2378770840650049, 0.54364837392],
    [0.2999215029712871, 18.023171531435256, 1.231342351043404, 0.60181864793],
    [0.9909811277061471, 15.028138167387237, 1.2263083309388387, 0.67371893146],
    [2.950263570087837, 10.782674222645564, 1.225329220883465, 0.75876966151],
    [9.716148801577292, 5.9731894350608075, 1.2351289460230452, 0.90757767004],
]

[[corner.geometry]]
kind = "pfet"
w = 4.0
l = 2.0
vt0 = 0.9664483514930368
n = 1.7667106796884544
n_body = 1.259316444577077
ispec = 8.300871542626293e-07
# ic, gm_id, gms_gm, vgs
table = [
    [0.009966021381150816, 17.861434007923712, 1.2846330729722368, 0.7195863176000001],
    [0.029853568523190974, 16.20938903529086, 1.284313240189489, 0.7843211284],
    [0.0993676118675403, 15.3750736008311, 1.2820212207047208, 0.86078546706],
    [0.29779817528869923, 14.538242997771228, 1.2780278225613693, 0.9338577275200001],
    [0.991555624783935, 12.081349286298298, 1.2728651233183819, 1.02345186777],
    [2.9695040980240504, 8.576459901846297, 1.2689339935228536, 1.1302991315700002],
    [9.851321237423647, 4.952549625347403, 1.2707295074488416, 1.31477291829],
]
