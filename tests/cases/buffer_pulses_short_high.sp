* one 30% high pulse and one 40% low pulse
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
+ 1.261830e-08 0.700
+ 1.262830e-08 0.000
+ 1.271163e-08 0.000
+ 1.272163e-08 0.700
+ 1.277830e-08 0.700
+ 1.278830e-08 0.000
+ 1.284497e-08 0.000
+ 1.285497e-08 0.700
+ 1.291163e-08 0.700
+ 1.292163e-08 0.000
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
+ 2.168661e-08 0.000
+ 2.169661e-08 0.700
+ 2.175328e-08 0.700
+ 2.176328e-08 0.000
+ 2.181995e-08 0.000
+ 2.182995e-08 0.700
+ 2.189995e-08 0.700
+ 2.190995e-08 0.000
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
+ 3.093326e-08 0.000
+ )
Rout clk_out 0 1k
.tran 2p 3.093326e-08 0 1p
