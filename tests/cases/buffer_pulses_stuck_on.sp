* clock never gated off
.csparam period=1.33333e-10
.csparam tstart=7.999979999999999e-10
.csparam bursts=16
.csparam rail=0.7
.csparam power_from=1.33333e-09
.csparam power_to=1.733329e-09
Vbuf vbuf 0 0.7
Rbuf vbuf 0 700
Vgate vgate 0 0.7
Rgate vgate 0 7k
Vout clk_out 0 pwl(
+ 0.000000e+00 0.000
+ 1.061664e-09 0.000
+ 1.071664e-09 0.700
+ 1.128330e-09 0.700
+ 1.138331e-09 0.000
+ 1.194997e-09 0.000
+ 1.204997e-09 0.700
+ 1.261663e-09 0.700
+ 1.271664e-09 0.000
+ 1.328330e-09 0.000
+ 1.338330e-09 0.700
+ 1.394996e-09 0.700
+ 1.404997e-09 0.000
+ 1.461663e-09 0.000
+ 1.471663e-09 0.700
+ 1.528329e-09 0.700
+ 1.538330e-09 0.000
+ 1.594996e-09 0.000
+ 1.604996e-09 0.700
+ 1.661662e-09 0.700
+ 1.671662e-09 0.000
+ 1.728329e-09 0.000
+ 1.738329e-09 0.700
+ 1.794995e-09 0.700
+ 1.804996e-09 0.000
+ 1.861662e-09 0.000
+ 1.871662e-09 0.700
+ 1.928329e-09 0.700
+ 1.938328e-09 0.000
+ 1.994995e-09 0.000
+ 2.004995e-09 0.700
+ 2.061661e-09 0.700
+ 2.071661e-09 0.000
+ 2.128328e-09 0.000
+ 2.138328e-09 0.700
+ 2.194994e-09 0.700
+ 2.204994e-09 0.000
+ 2.261661e-09 0.000
+ 2.271661e-09 0.700
+ 2.328327e-09 0.700
+ 2.338327e-09 0.000
+ 2.394994e-09 0.000
+ 2.404994e-09 0.700
+ 2.461660e-09 0.700
+ 2.471660e-09 0.000
+ 2.528327e-09 0.000
+ 2.538327e-09 0.700
+ 2.594993e-09 0.700
+ 2.604993e-09 0.000
+ 2.661660e-09 0.000
+ 2.671660e-09 0.700
+ 2.728326e-09 0.700
+ 2.738326e-09 0.000
+ 2.794993e-09 0.000
+ 2.804993e-09 0.700
+ 2.861659e-09 0.700
+ 2.871659e-09 0.000
+ 2.936659e-09 0.000
+ 2.946659e-09 0.700
+ 3.003326e-09 0.700
+ 3.013326e-09 0.000
+ 3.069992e-09 0.000
+ 3.079992e-09 0.700
+ 3.136659e-09 0.700
+ 3.146659e-09 0.000
+ 3.203325e-09 0.000
+ 3.213325e-09 0.700
+ 3.269992e-09 0.700
+ 3.279992e-09 0.000
+ 3.336658e-09 0.000
+ 3.346658e-09 0.700
+ 3.403325e-09 0.700
+ 3.413325e-09 0.000
+ 3.469991e-09 0.000
+ 3.479991e-09 0.700
+ 3.536658e-09 0.700
+ 3.546658e-09 0.000
+ 3.603324e-09 0.000
+ 3.613324e-09 0.700
+ 3.669991e-09 0.700
+ 3.679991e-09 0.000
+ 3.736657e-09 0.000
+ 3.746657e-09 0.700
+ 3.803324e-09 0.700
+ 3.813324e-09 0.000
+ 3.869990e-09 0.000
+ 3.879990e-09 0.700
+ 3.936657e-09 0.700
+ 3.946657e-09 0.000
+ 4.003323e-09 0.000
+ 4.013323e-09 0.700
+ 4.069990e-09 0.700
+ 4.079990e-09 0.000
+ 4.136656e-09 0.000
+ 4.146656e-09 0.700
+ 4.203323e-09 0.700
+ 4.213323e-09 0.000
+ 4.269989e-09 0.000
+ 4.279989e-09 0.700
+ 4.336656e-09 0.700
+ 4.346656e-09 0.000
+ 4.403322e-09 0.000
+ 4.413322e-09 0.700
+ 4.469989e-09 0.700
+ 4.479989e-09 0.000
+ 4.536655e-09 0.000
+ 4.546655e-09 0.700
+ 4.603322e-09 0.700
+ 4.613322e-09 0.000
+ 4.669988e-09 0.000
+ 4.679988e-09 0.700
+ 4.736655e-09 0.700
+ 4.746655e-09 0.000
+ 4.811655e-09 0.000
+ 4.821655e-09 0.700
+ 4.878321e-09 0.700
+ 4.888321e-09 0.000
+ 4.944988e-09 0.000
+ 4.954988e-09 0.700
+ 5.011654e-09 0.700
+ 5.021654e-09 0.000
+ 5.078321e-09 0.000
+ 5.088321e-09 0.700
+ 5.144987e-09 0.700
+ 5.154987e-09 0.000
+ 5.211654e-09 0.000
+ 5.221654e-09 0.700
+ 5.278320e-09 0.700
+ 5.288320e-09 0.000
+ 5.344987e-09 0.000
+ 5.354987e-09 0.700
+ 5.411653e-09 0.700
+ 5.421653e-09 0.000
+ 5.478320e-09 0.000
+ 5.488320e-09 0.700
+ 5.544986e-09 0.700
+ 5.554986e-09 0.000
+ 5.611653e-09 0.000
+ 5.621653e-09 0.700
+ 5.678319e-09 0.700
+ 5.688319e-09 0.000
+ 5.744986e-09 0.000
+ 5.754986e-09 0.700
+ 5.811652e-09 0.700
+ 5.821652e-09 0.000
+ 5.878319e-09 0.000
+ 5.888319e-09 0.700
+ 5.944985e-09 0.700
+ 5.954985e-09 0.000
+ 6.011652e-09 0.000
+ 6.021652e-09 0.700
+ 6.078318e-09 0.700
+ 6.088318e-09 0.000
+ 6.144985e-09 0.000
+ 6.154985e-09 0.700
+ 6.211651e-09 0.700
+ 6.221651e-09 0.000
+ 6.278318e-09 0.000
+ 6.288318e-09 0.700
+ 6.344984e-09 0.700
+ 6.354984e-09 0.000
+ 6.411651e-09 0.000
+ 6.421651e-09 0.700
+ 6.478317e-09 0.700
+ 6.488317e-09 0.000
+ 6.544984e-09 0.000
+ 6.554984e-09 0.700
+ 6.611650e-09 0.700
+ 6.621650e-09 0.000
+ 6.686650e-09 0.000
+ 6.696650e-09 0.700
+ 6.753316e-09 0.700
+ 6.763316e-09 0.000
+ 6.819983e-09 0.000
+ 6.829983e-09 0.700
+ 6.886649e-09 0.700
+ 6.896649e-09 0.000
+ 6.953316e-09 0.000
+ 6.963316e-09 0.700
+ 7.019982e-09 0.700
+ 7.029982e-09 0.000
+ 7.086649e-09 0.000
+ 7.096649e-09 0.700
+ 7.153315e-09 0.700
+ 7.163315e-09 0.000
+ 7.219982e-09 0.000
+ 7.229982e-09 0.700
+ 7.286648e-09 0.700
+ 7.296648e-09 0.000
+ 7.353315e-09 0.000
+ 7.363315e-09 0.700
+ 7.419981e-09 0.700
+ 7.429981e-09 0.000
+ 7.486648e-09 0.000
+ 7.496648e-09 0.700
+ 7.553314e-09 0.700
+ 7.563314e-09 0.000
+ 7.619981e-09 0.000
+ 7.629981e-09 0.700
+ 7.686647e-09 0.700
+ 7.696647e-09 0.000
+ 7.753314e-09 0.000
+ 7.763314e-09 0.700
+ 7.819980e-09 0.700
+ 7.829980e-09 0.000
+ 7.886647e-09 0.000
+ 7.896647e-09 0.700
+ 7.953313e-09 0.700
+ 7.963313e-09 0.000
+ 8.019980e-09 0.000
+ 8.029980e-09 0.700
+ 8.086646e-09 0.700
+ 8.096646e-09 0.000
+ 8.153313e-09 0.000
+ 8.163313e-09 0.700
+ 8.219979e-09 0.700
+ 8.229979e-09 0.000
+ 8.286646e-09 0.000
+ 8.296646e-09 0.700
+ 8.353312e-09 0.700
+ 8.363312e-09 0.000
+ 8.419979e-09 0.000
+ 8.429979e-09 0.700
+ 8.486645e-09 0.700
+ 8.496645e-09 0.000
+ 8.561645e-09 0.000
+ 8.571645e-09 0.700
+ 8.628312e-09 0.700
+ 8.638312e-09 0.000
+ 8.694978e-09 0.000
+ 8.704978e-09 0.700
+ 8.761645e-09 0.700
+ 8.771645e-09 0.000
+ 8.828311e-09 0.000
+ 8.838311e-09 0.700
+ 8.894978e-09 0.700
+ 8.904978e-09 0.000
+ 8.961644e-09 0.000
+ 8.971644e-09 0.700
+ 9.028311e-09 0.700
+ 9.038311e-09 0.000
+ 9.094977e-09 0.000
+ 9.104977e-09 0.700
+ 9.161644e-09 0.700
+ 9.171644e-09 0.000
+ 9.228310e-09 0.000
+ 9.238310e-09 0.700
+ 9.294977e-09 0.700
+ 9.304977e-09 0.000
+ 9.361643e-09 0.000
+ 9.371643e-09 0.700
+ 9.428310e-09 0.700
+ 9.438310e-09 0.000
+ 9.494976e-09 0.000
+ 9.504976e-09 0.700
+ 9.561643e-09 0.700
+ 9.571643e-09 0.000
+ 9.628309e-09 0.000
+ 9.638309e-09 0.700
+ 9.694976e-09 0.700
+ 9.704976e-09 0.000
+ 9.761642e-09 0.000
+ 9.771642e-09 0.700
+ 9.828309e-09 0.700
+ 9.838309e-09 0.000
+ 9.894975e-09 0.000
+ 9.904975e-09 0.700
+ 9.961642e-09 0.700
+ 9.971642e-09 0.000
+ 1.002831e-08 0.000
+ 1.003831e-08 0.700
+ 1.009497e-08 0.700
+ 1.010497e-08 0.000
+ 1.016164e-08 0.000
+ 1.017164e-08 0.700
+ 1.022831e-08 0.700
+ 1.023831e-08 0.000
+ 1.029497e-08 0.000
+ 1.030497e-08 0.700
+ 1.036164e-08 0.700
+ 1.037164e-08 0.000
+ 1.043664e-08 0.000
+ 1.044664e-08 0.700
+ 1.050331e-08 0.700
+ 1.051331e-08 0.000
+ 1.056997e-08 0.000
+ 1.057997e-08 0.700
+ 1.063664e-08 0.700
+ 1.064664e-08 0.000
+ 1.070331e-08 0.000
+ 1.071331e-08 0.700
+ 1.076997e-08 0.700
+ 1.077997e-08 0.000
+ 1.083664e-08 0.000
+ 1.084664e-08 0.700
+ 1.090331e-08 0.700
+ 1.091331e-08 0.000
+ 1.096997e-08 0.000
+ 1.097997e-08 0.700
+ 1.103664e-08 0.700
+ 1.104664e-08 0.000
+ 1.110331e-08 0.000
+ 1.111331e-08 0.700
+ 1.116997e-08 0.700
+ 1.117997e-08 0.000
+ 1.123664e-08 0.000
+ 1.124664e-08 0.700
+ 1.130331e-08 0.700
+ 1.131331e-08 0.000
+ 1.136997e-08 0.000
+ 1.137997e-08 0.700
+ 1.143664e-08 0.700
+ 1.144664e-08 0.000
+ 1.150330e-08 0.000
+ 1.151330e-08 0.700
+ 1.156997e-08 0.700
+ 1.157997e-08 0.000
+ 1.163664e-08 0.000
+ 1.164664e-08 0.700
+ 1.170330e-08 0.700
+ 1.171330e-08 0.000
+ 1.176997e-08 0.000
+ 1.177997e-08 0.700
+ 1.183664e-08 0.700
+ 1.184664e-08 0.000
+ 1.190330e-08 0.000
+ 1.191330e-08 0.700
+ 1.196997e-08 0.700
+ 1.197997e-08 0.000
+ 1.203664e-08 0.000
+ 1.204664e-08 0.700
+ 1.210330e-08 0.700
+ 1.211330e-08 0.000
+ 1.216997e-08 0.000
+ 1.217997e-08 0.700
+ 1.223664e-08 0.700
+ 1.224664e-08 0.000
+ 1.231164e-08 0.000
+ 1.232164e-08 0.700
+ 1.237830e-08 0.700
+ 1.238830e-08 0.000
+ 1.244497e-08 0.000
+ 1.245497e-08 0.700
+ 1.251164e-08 0.700
+ 1.252164e-08 0.000
+ 1.257830e-08 0.000
+ 1.258830e-08 0.700
+ 1.264497e-08 0.700
+ 1.265497e-08 0.000
+ 1.271163e-08 0.000
+ 1.272163e-08 0.700
+ 1.277830e-08 0.700
+ 1.278830e-08 0.000
+ 1.284497e-08 0.000
+ 1.285497e-08 0.700
+ 1.291163e-08 0.700
+ 1.292163e-08 0.000
+ 1.297830e-08 0.000
+ 1.298830e-08 0.700
+ 1.304497e-08 0.700
+ 1.305497e-08 0.000
+ 1.311163e-08 0.000
+ 1.312163e-08 0.700
+ 1.317830e-08 0.700
+ 1.318830e-08 0.000
+ 1.324497e-08 0.000
+ 1.325497e-08 0.700
+ 1.331163e-08 0.700
+ 1.332163e-08 0.000
+ 1.337830e-08 0.000
+ 1.338830e-08 0.700
+ 1.344497e-08 0.700
+ 1.345497e-08 0.000
+ 1.351163e-08 0.000
+ 1.352163e-08 0.700
+ 1.357830e-08 0.700
+ 1.358830e-08 0.000
+ 1.364497e-08 0.000
+ 1.365497e-08 0.700
+ 1.371163e-08 0.700
+ 1.372163e-08 0.000
+ 1.377830e-08 0.000
+ 1.378830e-08 0.700
+ 1.384497e-08 0.700
+ 1.385497e-08 0.000
+ 1.391163e-08 0.000
+ 1.392163e-08 0.700
+ 1.397830e-08 0.700
+ 1.398830e-08 0.000
+ 1.404496e-08 0.000
+ 1.405496e-08 0.700
+ 1.411163e-08 0.700
+ 1.412163e-08 0.000
+ 1.418663e-08 0.000
+ 1.419663e-08 0.700
+ 1.425330e-08 0.700
+ 1.426330e-08 0.000
+ 1.431996e-08 0.000
+ 1.432996e-08 0.700
+ 1.438663e-08 0.700
+ 1.439663e-08 0.000
+ 1.445330e-08 0.000
+ 1.446330e-08 0.700
+ 1.451996e-08 0.700
+ 1.452996e-08 0.000
+ 1.458663e-08 0.000
+ 1.459663e-08 0.700
+ 1.465330e-08 0.700
+ 1.466330e-08 0.000
+ 1.471996e-08 0.000
+ 1.472996e-08 0.700
+ 1.478663e-08 0.700
+ 1.479663e-08 0.000
+ 1.485330e-08 0.000
+ 1.486330e-08 0.700
+ 1.491996e-08 0.700
+ 1.492996e-08 0.000
+ 1.498663e-08 0.000
+ 1.499663e-08 0.700
+ 1.505330e-08 0.700
+ 1.506330e-08 0.000
+ 1.511996e-08 0.000
+ 1.512996e-08 0.700
+ 1.518663e-08 0.700
+ 1.519663e-08 0.000
+ 1.525330e-08 0.000
+ 1.526330e-08 0.700
+ 1.531996e-08 0.700
+ 1.532996e-08 0.000
+ 1.538663e-08 0.000
+ 1.539663e-08 0.700
+ 1.545329e-08 0.700
+ 1.546329e-08 0.000
+ 1.551996e-08 0.000
+ 1.552996e-08 0.700
+ 1.558663e-08 0.700
+ 1.559663e-08 0.000
+ 1.565329e-08 0.000
+ 1.566329e-08 0.700
+ 1.571996e-08 0.700
+ 1.572996e-08 0.000
+ 1.578663e-08 0.000
+ 1.579663e-08 0.700
+ 1.585329e-08 0.700
+ 1.586329e-08 0.000
+ 1.591996e-08 0.000
+ 1.592996e-08 0.700
+ 1.598663e-08 0.700
+ 1.599663e-08 0.000
+ 1.606163e-08 0.000
+ 1.607163e-08 0.700
+ 1.612829e-08 0.700
+ 1.613829e-08 0.000
+ 1.619496e-08 0.000
+ 1.620496e-08 0.700
+ 1.626163e-08 0.700
+ 1.627163e-08 0.000
+ 1.632829e-08 0.000
+ 1.633829e-08 0.700
+ 1.639496e-08 0.700
+ 1.640496e-08 0.000
+ 1.646163e-08 0.000
+ 1.647163e-08 0.700
+ 1.652829e-08 0.700
+ 1.653829e-08 0.000
+ 1.659496e-08 0.000
+ 1.660496e-08 0.700
+ 1.666163e-08 0.700
+ 1.667163e-08 0.000
+ 1.672829e-08 0.000
+ 1.673829e-08 0.700
+ 1.679496e-08 0.700
+ 1.680496e-08 0.000
+ 1.686162e-08 0.000
+ 1.687162e-08 0.700
+ 1.692829e-08 0.700
+ 1.693829e-08 0.000
+ 1.699496e-08 0.000
+ 1.700496e-08 0.700
+ 1.706162e-08 0.700
+ 1.707162e-08 0.000
+ 1.712829e-08 0.000
+ 1.713829e-08 0.700
+ 1.719496e-08 0.700
+ 1.720496e-08 0.000
+ 1.726162e-08 0.000
+ 1.727162e-08 0.700
+ 1.732829e-08 0.700
+ 1.733829e-08 0.000
+ 1.739496e-08 0.000
+ 1.740496e-08 0.700
+ 1.746162e-08 0.700
+ 1.747162e-08 0.000
+ 1.752829e-08 0.000
+ 1.753829e-08 0.700
+ 1.759496e-08 0.700
+ 1.760496e-08 0.000
+ 1.766162e-08 0.000
+ 1.767162e-08 0.700
+ 1.772829e-08 0.700
+ 1.773829e-08 0.000
+ 1.779496e-08 0.000
+ 1.780496e-08 0.700
+ 1.786162e-08 0.700
+ 1.787162e-08 0.000
+ 1.793662e-08 0.000
+ 1.794662e-08 0.700
+ 1.800329e-08 0.700
+ 1.801329e-08 0.000
+ 1.806995e-08 0.000
+ 1.807995e-08 0.700
+ 1.813662e-08 0.700
+ 1.814662e-08 0.000
+ 1.820329e-08 0.000
+ 1.821329e-08 0.700
+ 1.826995e-08 0.700
+ 1.827995e-08 0.000
+ 1.833662e-08 0.000
+ 1.834662e-08 0.700
+ 1.840329e-08 0.700
+ 1.841329e-08 0.000
+ 1.846995e-08 0.000
+ 1.847995e-08 0.700
+ 1.853662e-08 0.700
+ 1.854662e-08 0.000
+ 1.860329e-08 0.000
+ 1.861329e-08 0.700
+ 1.866995e-08 0.700
+ 1.867995e-08 0.000
+ 1.873662e-08 0.000
+ 1.874662e-08 0.700
+ 1.880329e-08 0.700
+ 1.881329e-08 0.000
+ 1.886995e-08 0.000
+ 1.887995e-08 0.700
+ 1.893662e-08 0.700
+ 1.894662e-08 0.000
+ 1.900329e-08 0.000
+ 1.901329e-08 0.700
+ 1.906995e-08 0.700
+ 1.907995e-08 0.000
+ 1.913662e-08 0.000
+ 1.914662e-08 0.700
+ 1.920329e-08 0.700
+ 1.921329e-08 0.000
+ 1.926995e-08 0.000
+ 1.927995e-08 0.700
+ 1.933662e-08 0.700
+ 1.934662e-08 0.000
+ 1.940328e-08 0.000
+ 1.941328e-08 0.700
+ 1.946995e-08 0.700
+ 1.947995e-08 0.000
+ 1.953662e-08 0.000
+ 1.954662e-08 0.700
+ 1.960328e-08 0.700
+ 1.961328e-08 0.000
+ 1.966995e-08 0.000
+ 1.967995e-08 0.700
+ 1.973662e-08 0.700
+ 1.974662e-08 0.000
+ 1.981162e-08 0.000
+ 1.982162e-08 0.700
+ 1.987828e-08 0.700
+ 1.988828e-08 0.000
+ 1.994495e-08 0.000
+ 1.995495e-08 0.700
+ 2.001162e-08 0.700
+ 2.002162e-08 0.000
+ 2.007828e-08 0.000
+ 2.008828e-08 0.700
+ 2.014495e-08 0.700
+ 2.015495e-08 0.000
+ 2.021162e-08 0.000
+ 2.022162e-08 0.700
+ 2.027828e-08 0.700
+ 2.028828e-08 0.000
+ 2.034495e-08 0.000
+ 2.035495e-08 0.700
+ 2.041162e-08 0.700
+ 2.042162e-08 0.000
+ 2.047828e-08 0.000
+ 2.048828e-08 0.700
+ 2.054495e-08 0.700
+ 2.055495e-08 0.000
+ 2.061162e-08 0.000
+ 2.062162e-08 0.700
+ 2.067828e-08 0.700
+ 2.068828e-08 0.000
+ 2.074495e-08 0.000
+ 2.075495e-08 0.700
+ 2.081161e-08 0.700
+ 2.082161e-08 0.000
+ 2.087828e-08 0.000
+ 2.088828e-08 0.700
+ 2.094495e-08 0.700
+ 2.095495e-08 0.000
+ 2.101161e-08 0.000
+ 2.102161e-08 0.700
+ 2.107828e-08 0.700
+ 2.108828e-08 0.000
+ 2.114495e-08 0.000
+ 2.115495e-08 0.700
+ 2.121161e-08 0.700
+ 2.122161e-08 0.000
+ 2.127828e-08 0.000
+ 2.128828e-08 0.700
+ 2.134495e-08 0.700
+ 2.135495e-08 0.000
+ 2.141161e-08 0.000
+ 2.142161e-08 0.700
+ 2.147828e-08 0.700
+ 2.148828e-08 0.000
+ 2.154495e-08 0.000
+ 2.155495e-08 0.700
+ 2.161161e-08 0.700
+ 2.162161e-08 0.000
+ 2.168661e-08 0.000
+ 2.169661e-08 0.700
+ 2.175328e-08 0.700
+ 2.176328e-08 0.000
+ 2.181995e-08 0.000
+ 2.182995e-08 0.700
+ 2.188661e-08 0.700
+ 2.189661e-08 0.000
+ 2.195328e-08 0.000
+ 2.196328e-08 0.700
+ 2.201994e-08 0.700
+ 2.202994e-08 0.000
+ 2.208661e-08 0.000
+ 2.209661e-08 0.700
+ 2.215328e-08 0.700
+ 2.216328e-08 0.000
+ 2.221994e-08 0.000
+ 2.222994e-08 0.700
+ 2.228661e-08 0.700
+ 2.229661e-08 0.000
+ 2.235328e-08 0.000
+ 2.236328e-08 0.700
+ 2.241994e-08 0.700
+ 2.242994e-08 0.000
+ 2.248661e-08 0.000
+ 2.249661e-08 0.700
+ 2.255328e-08 0.700
+ 2.256328e-08 0.000
+ 2.261994e-08 0.000
+ 2.262994e-08 0.700
+ 2.268661e-08 0.700
+ 2.269661e-08 0.000
+ 2.275328e-08 0.000
+ 2.276328e-08 0.700
+ 2.281994e-08 0.700
+ 2.282994e-08 0.000
+ 2.288661e-08 0.000
+ 2.289661e-08 0.700
+ 2.295328e-08 0.700
+ 2.296328e-08 0.000
+ 2.301994e-08 0.000
+ 2.302994e-08 0.700
+ 2.308661e-08 0.700
+ 2.309661e-08 0.000
+ 2.315328e-08 0.000
+ 2.316328e-08 0.700
+ 2.321994e-08 0.700
+ 2.322994e-08 0.000
+ 2.328661e-08 0.000
+ 2.329661e-08 0.700
+ 2.335327e-08 0.700
+ 2.336327e-08 0.000
+ 2.341994e-08 0.000
+ 2.342994e-08 0.700
+ 2.348661e-08 0.700
+ 2.349661e-08 0.000
+ 2.356161e-08 0.000
+ 2.357161e-08 0.700
+ 2.362827e-08 0.700
+ 2.363827e-08 0.000
+ 2.369494e-08 0.000
+ 2.370494e-08 0.700
+ 2.376161e-08 0.700
+ 2.377161e-08 0.000
+ 2.382827e-08 0.000
+ 2.383827e-08 0.700
+ 2.389494e-08 0.700
+ 2.390494e-08 0.000
+ 2.396161e-08 0.000
+ 2.397161e-08 0.700
+ 2.402827e-08 0.700
+ 2.403827e-08 0.000
+ 2.409494e-08 0.000
+ 2.410494e-08 0.700
+ 2.416161e-08 0.700
+ 2.417161e-08 0.000
+ 2.422827e-08 0.000
+ 2.423827e-08 0.700
+ 2.429494e-08 0.700
+ 2.430494e-08 0.000
+ 2.436161e-08 0.000
+ 2.437161e-08 0.700
+ 2.442827e-08 0.700
+ 2.443827e-08 0.000
+ 2.449494e-08 0.000
+ 2.450494e-08 0.700
+ 2.456161e-08 0.700
+ 2.457161e-08 0.000
+ 2.462827e-08 0.000
+ 2.463827e-08 0.700
+ 2.469494e-08 0.700
+ 2.470494e-08 0.000
+ 2.476160e-08 0.000
+ 2.477160e-08 0.700
+ 2.482827e-08 0.700
+ 2.483827e-08 0.000
+ 2.489494e-08 0.000
+ 2.490494e-08 0.700
+ 2.496160e-08 0.700
+ 2.497160e-08 0.000
+ 2.502827e-08 0.000
+ 2.503827e-08 0.700
+ 2.509494e-08 0.700
+ 2.510494e-08 0.000
+ 2.516160e-08 0.000
+ 2.517160e-08 0.700
+ 2.522827e-08 0.700
+ 2.523827e-08 0.000
+ 2.529494e-08 0.000
+ 2.530494e-08 0.700
+ 2.536160e-08 0.700
+ 2.537160e-08 0.000
+ 2.543660e-08 0.000
+ 2.544660e-08 0.700
+ 2.550327e-08 0.700
+ 2.551327e-08 0.000
+ 2.556994e-08 0.000
+ 2.557994e-08 0.700
+ 2.563660e-08 0.700
+ 2.564660e-08 0.000
+ 2.570327e-08 0.000
+ 2.571327e-08 0.700
+ 2.576994e-08 0.700
+ 2.577994e-08 0.000
+ 2.583660e-08 0.000
+ 2.584660e-08 0.700
+ 2.590327e-08 0.700
+ 2.591327e-08 0.000
+ 2.596994e-08 0.000
+ 2.597994e-08 0.700
+ 2.603660e-08 0.700
+ 2.604660e-08 0.000
+ 2.610327e-08 0.000
+ 2.611327e-08 0.700
+ 2.616993e-08 0.700
+ 2.617993e-08 0.000
+ 2.623660e-08 0.000
+ 2.624660e-08 0.700
+ 2.630327e-08 0.700
+ 2.631327e-08 0.000
+ 2.636993e-08 0.000
+ 2.637993e-08 0.700
+ 2.643660e-08 0.700
+ 2.644660e-08 0.000
+ 2.650327e-08 0.000
+ 2.651327e-08 0.700
+ 2.656993e-08 0.700
+ 2.657993e-08 0.000
+ 2.663660e-08 0.000
+ 2.664660e-08 0.700
+ 2.670327e-08 0.700
+ 2.671327e-08 0.000
+ 2.676993e-08 0.000
+ 2.677993e-08 0.700
+ 2.683660e-08 0.700
+ 2.684660e-08 0.000
+ 2.690327e-08 0.000
+ 2.691327e-08 0.700
+ 2.696993e-08 0.700
+ 2.697993e-08 0.000
+ 2.703660e-08 0.000
+ 2.704660e-08 0.700
+ 2.710327e-08 0.700
+ 2.711327e-08 0.000
+ 2.716993e-08 0.000
+ 2.717993e-08 0.700
+ 2.723660e-08 0.700
+ 2.724660e-08 0.000
+ 2.731160e-08 0.000
+ 2.732160e-08 0.700
+ 2.737826e-08 0.700
+ 2.738826e-08 0.000
+ 2.744493e-08 0.000
+ 2.745493e-08 0.700
+ 2.751160e-08 0.700
+ 2.752160e-08 0.000
+ 2.757826e-08 0.000
+ 2.758826e-08 0.700
+ 2.764493e-08 0.700
+ 2.765493e-08 0.000
+ 2.771160e-08 0.000
+ 2.772160e-08 0.700
+ 2.777826e-08 0.700
+ 2.778826e-08 0.000
+ 2.784493e-08 0.000
+ 2.785493e-08 0.700
+ 2.791160e-08 0.700
+ 2.792160e-08 0.000
+ 2.797826e-08 0.000
+ 2.798826e-08 0.700
+ 2.804493e-08 0.700
+ 2.805493e-08 0.000
+ 2.811160e-08 0.000
+ 2.812160e-08 0.700
+ 2.817826e-08 0.700
+ 2.818826e-08 0.000
+ 2.824493e-08 0.000
+ 2.825493e-08 0.700
+ 2.831160e-08 0.700
+ 2.832160e-08 0.000
+ 2.837826e-08 0.000
+ 2.838826e-08 0.700
+ 2.844493e-08 0.700
+ 2.845493e-08 0.000
+ 2.851160e-08 0.000
+ 2.852160e-08 0.700
+ 2.857826e-08 0.700
+ 2.858826e-08 0.000
+ 2.864493e-08 0.000
+ 2.865493e-08 0.700
+ 2.871159e-08 0.700
+ 2.872159e-08 0.000
+ 2.877826e-08 0.000
+ 2.878826e-08 0.700
+ 2.884493e-08 0.700
+ 2.885493e-08 0.000
+ 2.891159e-08 0.000
+ 2.892159e-08 0.700
+ 2.897826e-08 0.700
+ 2.898826e-08 0.000
+ 2.904493e-08 0.000
+ 2.905493e-08 0.700
+ 2.911159e-08 0.700
+ 2.912159e-08 0.000
+ 2.918659e-08 0.000
+ 2.919659e-08 0.700
+ 2.925326e-08 0.700
+ 2.926326e-08 0.000
+ 2.931993e-08 0.000
+ 2.932993e-08 0.700
+ 2.938659e-08 0.700
+ 2.939659e-08 0.000
+ 2.945326e-08 0.000
+ 2.946326e-08 0.700
+ 2.951993e-08 0.700
+ 2.952993e-08 0.000
+ 2.958659e-08 0.000
+ 2.959659e-08 0.700
+ 2.965326e-08 0.700
+ 2.966326e-08 0.000
+ 2.971993e-08 0.000
+ 2.972993e-08 0.700
+ 2.978659e-08 0.700
+ 2.979659e-08 0.000
+ 2.985326e-08 0.000
+ 2.986326e-08 0.700
+ 2.991993e-08 0.700
+ 2.992993e-08 0.000
+ 2.998659e-08 0.000
+ 2.999659e-08 0.700
+ 3.005326e-08 0.700
+ 3.006326e-08 0.000
+ 3.011992e-08 0.000
+ 3.012992e-08 0.700
+ 3.018659e-08 0.700
+ 3.019659e-08 0.000
+ 3.025326e-08 0.000
+ 3.026326e-08 0.700
+ 3.031992e-08 0.700
+ 3.032992e-08 0.000
+ 3.038659e-08 0.000
+ 3.039659e-08 0.700
+ 3.045326e-08 0.700
+ 3.046326e-08 0.000
+ 3.051992e-08 0.000
+ 3.052992e-08 0.700
+ 3.058659e-08 0.700
+ 3.059659e-08 0.000
+ 3.065326e-08 0.000
+ 3.066326e-08 0.700
+ 3.071992e-08 0.700
+ 3.072992e-08 0.000
+ 3.078659e-08 0.000
+ 3.079659e-08 0.700
+ 3.085326e-08 0.700
+ 3.086326e-08 0.000
+ 3.091992e-08 0.000
+ 3.092992e-08 0.700
+ 3.098659e-08 0.700
+ 3.099659e-08 0.000
+ 3.093326e-08 0.000
+ )
Rout clk_out 0 1k
.tran 2p 3.093326e-08 0 1p
