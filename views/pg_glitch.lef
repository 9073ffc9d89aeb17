# pg_glitch abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_glitch
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 54.985 BY 17.26 ;
    PIN din 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.845 7.275 48.75 7.575 ; 
        END 
    END din 
    PIN d0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 21.56 7.875 27.27 8.175 ; 
        END 
    END d0 
    PIN d1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 37.985 9.675 43.695 9.975 ; 
        END 
    END d1 
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 6.675 10.765 6.975 ; 
        END 
    END x 
    PIN b0 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 48.765 6.075 54.985 6.375 ; 
        END 
    END b0 
    PIN b1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 48.765 9.075 54.985 9.375 ; 
        END 
    END b1 
    PIN pulse 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 15.915 6.675 22.135 6.975 ; 
        END 
    END pulse 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 16.06 54.2 17.26 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 0 54.2 1.2 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 1.85 4.375 2.11 ; 
            RECT 1.05 2.11 1.31 5.015 ; 
            RECT 1.05 5.015 4.375 5.275 ; 
            RECT 1.585 2.78 1.795 3.16 ; 
            RECT 1.61 2.78 1.77 3.79 ; 
            RECT 1.85 10.985 5.175 11.245 ; 
            RECT 1.85 11.245 2.11 14.15 ; 
            RECT 1.85 14.15 5.175 14.41 ; 
            RECT 1.865 1.95 2.025 2.575 ; 
            RECT 2.095 2.78 2.305 3.16 ; 
            RECT 2.12 2.78 2.28 3.79 ; 
            RECT 2.385 13.1 2.595 13.48 ; 
            RECT 2.41 4.57 3.01 4.78 ; 
            RECT 2.41 12.22 2.57 13.48 ; 
            RECT 2.605 3.37 2.815 3.75 ; 
            RECT 2.63 3.33 2.79 3.79 ; 
            RECT 2.665 13.685 2.825 14.31 ; 
            RECT 2.895 13.1 3.105 13.48 ; 
            RECT 2.92 12.22 3.08 13.48 ; 
            RECT 3.115 3.96 3.325 4.34 ; 
            RECT 3.14 3.33 3.3 4.34 ; 
            RECT 3.21 11.48 3.81 11.69 ; 
            RECT 3.395 1.95 3.555 2.575 ; 
            RECT 3.405 12.51 3.615 12.89 ; 
            RECT 3.43 12.22 3.59 13.18 ; 
            RECT 3.625 3.96 3.835 4.34 ; 
            RECT 3.65 3.33 3.81 4.34 ; 
            RECT 3.915 11.92 4.125 12.3 ; 
            RECT 3.94 11.92 4.1 13.18 ; 
            RECT 4.115 2.11 4.375 5.015 ; 
            RECT 4.195 13.685 4.355 14.31 ; 
            RECT 4.425 11.92 4.635 12.3 ; 
            RECT 4.45 11.92 4.61 13.18 ; 
            RECT 4.915 11.245 5.175 14.15 ; 
            RECT 6.695 2.06 9.51 2.32 ; 
            RECT 6.695 2.32 6.955 5.015 ; 
            RECT 6.695 5.015 9.51 5.275 ; 
            RECT 7.23 3.165 7.44 3.545 ; 
            RECT 7.255 3.165 7.415 4.145 ; 
            RECT 7.495 10.985 10.31 11.245 ; 
            RECT 7.495 11.245 7.755 14.94 ; 
            RECT 7.495 14.94 10.31 15.2 ; 
            RECT 7.51 2.16 7.67 2.785 ; 
            RECT 7.74 3.165 7.95 3.545 ; 
            RECT 7.765 3.165 7.925 4.145 ; 
            RECT 7.885 4.57 8.315 4.78 ; 
            RECT 8.03 13.715 8.24 14.095 ; 
            RECT 8.055 12.115 8.215 14.095 ; 
            RECT 8.25 3.785 8.46 4.165 ; 
            RECT 8.275 3.185 8.435 4.165 ; 
            RECT 8.31 14.475 8.47 15.1 ; 
            RECT 8.53 2.16 8.69 2.785 ; 
            RECT 8.54 13.715 8.75 14.095 ; 
            RECT 8.565 12.115 8.725 14.095 ; 
            RECT 8.685 11.48 9.115 11.69 ; 
            RECT 8.76 3.785 8.97 4.165 ; 
            RECT 8.785 3.185 8.945 4.165 ; 
            RECT 9.05 12.095 9.26 12.475 ; 
            RECT 9.075 12.095 9.235 14.075 ; 
            RECT 9.25 2.32 9.51 5.015 ; 
            RECT 9.33 14.475 9.49 15.1 ; 
            RECT 9.56 12.095 9.77 12.475 ; 
            RECT 9.585 12.095 9.745 14.075 ; 
            RECT 10.05 11.245 10.31 14.94 ; 
            RECT 11.83 2.06 14.645 2.32 ; 
            RECT 11.83 2.32 12.09 5.015 ; 
            RECT 11.83 5.015 14.645 5.275 ; 
            RECT 12.365 3.165 12.575 3.545 ; 
            RECT 12.39 3.165 12.55 4.145 ; 
            RECT 12.63 10.985 15.445 11.245 ; 
            RECT 12.63 11.245 12.89 14.94 ; 
            RECT 12.63 14.94 15.445 15.2 ; 
            RECT 12.645 2.16 12.805 2.785 ; 
            RECT 12.875 3.165 13.085 3.545 ; 
            RECT 12.9 3.165 13.06 4.145 ; 
            RECT 13.02 4.57 13.45 4.78 ; 
            RECT 13.165 13.715 13.375 14.095 ; 
            RECT 13.19 12.115 13.35 14.095 ; 
            RECT 13.385 3.785 13.595 4.165 ; 
            RECT 13.41 3.185 13.57 4.165 ; 
            RECT 13.445 14.475 13.605 15.1 ; 
            RECT 13.665 2.16 13.825 2.785 ; 
            RECT 13.675 13.715 13.885 14.095 ; 
            RECT 13.7 12.115 13.86 14.095 ; 
            RECT 13.82 11.48 14.25 11.69 ; 
            RECT 13.895 3.785 14.105 4.165 ; 
            RECT 13.92 3.185 14.08 4.165 ; 
            RECT 14.185 12.095 14.395 12.475 ; 
            RECT 14.21 12.095 14.37 14.075 ; 
            RECT 14.385 2.32 14.645 5.015 ; 
            RECT 14.465 14.475 14.625 15.1 ; 
            RECT 14.695 12.095 14.905 12.475 ; 
            RECT 14.72 12.095 14.88 14.075 ; 
            RECT 15.185 11.245 15.445 14.94 ; 
            RECT 16.965 2.06 20.29 2.32 ; 
            RECT 16.965 2.32 17.225 5.015 ; 
            RECT 16.965 5.015 20.29 5.275 ; 
            RECT 17.5 3.165 17.71 3.545 ; 
            RECT 17.525 3.165 17.685 4.145 ; 
            RECT 17.765 10.985 21.09 11.245 ; 
            RECT 17.765 11.245 18.025 14.94 ; 
            RECT 17.765 14.94 21.09 15.2 ; 
            RECT 17.78 2.16 17.94 2.785 ; 
            RECT 18.01 3.165 18.22 3.545 ; 
            RECT 18.035 3.165 18.195 4.145 ; 
            RECT 18.155 2.55 18.585 2.76 ; 
            RECT 18.3 13.715 18.51 14.095 ; 
            RECT 18.325 12.115 18.485 14.095 ; 
            RECT 18.52 3.785 18.73 4.165 ; 
            RECT 18.545 3.185 18.705 4.165 ; 
            RECT 18.58 14.475 18.74 15.1 ; 
            RECT 18.665 4.57 19.095 4.78 ; 
            RECT 18.81 13.715 19.02 14.095 ; 
            RECT 18.835 12.115 18.995 14.095 ; 
            RECT 18.955 14.5 19.385 14.71 ; 
            RECT 19.03 3.165 19.24 3.545 ; 
            RECT 19.055 3.165 19.215 4.145 ; 
            RECT 19.31 2.16 19.47 2.785 ; 
            RECT 19.32 12.905 19.53 13.285 ; 
            RECT 19.345 12.115 19.505 14.075 ; 
            RECT 19.465 11.48 19.895 11.69 ; 
            RECT 19.54 3.165 19.75 3.545 ; 
            RECT 19.565 3.165 19.725 4.145 ; 
            RECT 19.83 12.095 20.04 12.475 ; 
            RECT 19.855 12.095 20.015 14.075 ; 
            RECT 20.03 2.32 20.29 5.015 ; 
            RECT 20.11 14.475 20.27 15.1 ; 
            RECT 20.34 12.095 20.55 12.475 ; 
            RECT 20.365 12.095 20.525 14.075 ; 
            RECT 20.83 11.245 21.09 14.94 ; 
            RECT 22.61 2.44 25.425 2.7 ; 
            RECT 22.61 2.7 22.87 5.015 ; 
            RECT 22.61 5.015 25.425 5.275 ; 
            RECT 23.145 3.37 23.355 3.75 ; 
            RECT 23.17 3.37 23.33 4.085 ; 
            RECT 23.41 10.985 26.225 11.245 ; 
            RECT 23.41 11.245 23.67 13.56 ; 
            RECT 23.41 13.56 26.225 13.82 ; 
            RECT 23.425 2.54 23.585 3.165 ; 
            RECT 23.655 3.37 23.865 3.75 ; 
            RECT 23.68 3.37 23.84 4.085 ; 
            RECT 23.8 4.57 24.23 4.78 ; 
            RECT 23.945 12.51 24.155 12.89 ; 
            RECT 23.97 12.175 24.13 12.89 ; 
            RECT 24.165 3.96 24.375 4.34 ; 
            RECT 24.19 3.625 24.35 4.34 ; 
            RECT 24.225 13.095 24.385 13.72 ; 
            RECT 24.445 2.54 24.605 3.165 ; 
            RECT 24.455 12.51 24.665 12.89 ; 
            RECT 24.48 12.175 24.64 12.89 ; 
            RECT 24.6 11.48 25.03 11.69 ; 
            RECT 24.675 3.96 24.885 4.34 ; 
            RECT 24.7 3.625 24.86 4.34 ; 
            RECT 24.965 11.92 25.175 12.3 ; 
            RECT 24.99 11.92 25.15 12.635 ; 
            RECT 25.165 2.7 25.425 5.015 ; 
            RECT 25.245 13.095 25.405 13.72 ; 
            RECT 25.475 11.92 25.685 12.3 ; 
            RECT 25.5 11.92 25.66 12.635 ; 
            RECT 25.965 11.245 26.225 13.56 ; 
            RECT 27.745 1.85 31.07 2.11 ; 
            RECT 27.745 2.11 28.005 5.015 ; 
            RECT 27.745 5.015 31.07 5.275 ; 
            RECT 28.28 2.78 28.49 3.16 ; 
            RECT 28.305 2.78 28.465 3.79 ; 
            RECT 28.545 10.985 31.87 11.245 ; 
            RECT 28.545 11.245 28.805 14.15 ; 
            RECT 28.545 14.15 31.87 14.41 ; 
            RECT 28.56 1.95 28.72 2.575 ; 
            RECT 28.79 2.78 29 3.16 ; 
            RECT 28.815 2.78 28.975 3.79 ; 
            RECT 28.935 2.34 29.365 2.55 ; 
            RECT 29.08 13.1 29.29 13.48 ; 
            RECT 29.105 12.47 29.265 13.48 ; 
            RECT 29.3 3.37 29.51 3.75 ; 
            RECT 29.325 3.33 29.485 3.79 ; 
            RECT 29.36 13.685 29.52 14.31 ; 
            RECT 29.445 4.57 29.875 4.78 ; 
            RECT 29.59 13.1 29.8 13.48 ; 
            RECT 29.615 12.47 29.775 13.48 ; 
            RECT 29.735 13.71 30.165 13.92 ; 
            RECT 29.81 3.96 30.02 4.34 ; 
            RECT 29.835 3.33 29.995 4.34 ; 
            RECT 30.09 1.95 30.25 2.575 ; 
            RECT 30.1 12.51 30.31 12.89 ; 
            RECT 30.125 12.47 30.285 12.93 ; 
            RECT 30.245 11.48 30.675 11.69 ; 
            RECT 30.32 3.96 30.53 4.34 ; 
            RECT 30.345 3.33 30.505 4.34 ; 
            RECT 30.61 11.92 30.82 12.3 ; 
            RECT 30.635 11.92 30.795 12.93 ; 
            RECT 30.81 2.11 31.07 5.015 ; 
            RECT 30.89 13.685 31.05 14.31 ; 
            RECT 31.12 11.92 31.33 12.3 ; 
            RECT 31.145 11.92 31.305 12.93 ; 
            RECT 31.61 11.245 31.87 14.15 ; 
            RECT 33.39 1.85 36.715 2.11 ; 
            RECT 33.39 2.11 33.65 5.015 ; 
            RECT 33.39 5.015 36.715 5.275 ; 
            RECT 33.925 2.78 34.135 3.16 ; 
            RECT 33.95 2.78 34.11 3.79 ; 
            RECT 34.19 10.985 37.515 11.245 ; 
            RECT 34.19 11.245 34.45 14.15 ; 
            RECT 34.19 14.15 37.515 14.41 ; 
            RECT 34.205 1.95 34.365 2.575 ; 
            RECT 34.435 2.78 34.645 3.16 ; 
            RECT 34.46 2.78 34.62 3.79 ; 
            RECT 34.58 4.57 35.01 4.78 ; 
            RECT 34.725 13.1 34.935 13.48 ; 
            RECT 34.75 12.47 34.91 13.48 ; 
            RECT 34.945 3.37 35.155 3.75 ; 
            RECT 34.97 3.33 35.13 3.79 ; 
            RECT 35.005 13.685 35.165 14.31 ; 
            RECT 35.09 2.34 35.52 2.55 ; 
            RECT 35.235 13.1 35.445 13.48 ; 
            RECT 35.26 12.47 35.42 13.48 ; 
            RECT 35.38 11.48 35.81 11.69 ; 
            RECT 35.455 3.96 35.665 4.34 ; 
            RECT 35.48 3.33 35.64 4.34 ; 
            RECT 35.735 1.95 35.895 2.575 ; 
            RECT 35.745 12.51 35.955 12.89 ; 
            RECT 35.77 12.47 35.93 12.93 ; 
            RECT 35.89 13.71 36.32 13.92 ; 
            RECT 35.965 3.96 36.175 4.34 ; 
            RECT 35.99 3.33 36.15 4.34 ; 
            RECT 36.255 11.92 36.465 12.3 ; 
            RECT 36.28 11.92 36.44 12.93 ; 
            RECT 36.455 2.11 36.715 5.015 ; 
            RECT 36.535 13.685 36.695 14.31 ; 
            RECT 36.765 11.92 36.975 12.3 ; 
            RECT 36.79 11.92 36.95 12.93 ; 
            RECT 37.255 11.245 37.515 14.15 ; 
            RECT 39.035 2.44 41.85 2.7 ; 
            RECT 39.035 2.7 39.295 5.015 ; 
            RECT 39.035 5.015 41.85 5.275 ; 
            RECT 39.57 3.37 39.78 3.75 ; 
            RECT 39.595 3.37 39.755 4.085 ; 
            RECT 39.835 10.985 42.65 11.245 ; 
            RECT 39.835 11.245 40.095 13.56 ; 
            RECT 39.835 13.56 42.65 13.82 ; 
            RECT 39.85 2.54 40.01 3.165 ; 
            RECT 40.08 3.37 40.29 3.75 ; 
            RECT 40.105 3.37 40.265 4.085 ; 
            RECT 40.225 4.57 40.655 4.78 ; 
            RECT 40.37 12.51 40.58 12.89 ; 
            RECT 40.395 12.175 40.555 12.89 ; 
            RECT 40.59 3.96 40.8 4.34 ; 
            RECT 40.615 3.625 40.775 4.34 ; 
            RECT 40.65 13.095 40.81 13.72 ; 
            RECT 40.87 2.54 41.03 3.165 ; 
            RECT 40.88 12.51 41.09 12.89 ; 
            RECT 40.905 12.175 41.065 12.89 ; 
            RECT 41.025 11.48 41.455 11.69 ; 
            RECT 41.1 3.96 41.31 4.34 ; 
            RECT 41.125 3.625 41.285 4.34 ; 
            RECT 41.39 11.92 41.6 12.3 ; 
            RECT 41.415 11.92 41.575 12.635 ; 
            RECT 41.59 2.7 41.85 5.015 ; 
            RECT 41.67 13.095 41.83 13.72 ; 
            RECT 41.9 11.92 42.11 12.3 ; 
            RECT 41.925 11.92 42.085 12.635 ; 
            RECT 42.39 11.245 42.65 13.56 ; 
            RECT 44.17 1.85 47.495 2.11 ; 
            RECT 44.17 2.11 44.43 5.015 ; 
            RECT 44.17 5.015 47.495 5.275 ; 
            RECT 44.705 2.78 44.915 3.16 ; 
            RECT 44.73 2.78 44.89 3.79 ; 
            RECT 44.97 10.985 48.295 11.245 ; 
            RECT 44.97 11.245 45.23 14.15 ; 
            RECT 44.97 14.15 48.295 14.41 ; 
            RECT 44.985 1.95 45.145 2.575 ; 
            RECT 45.215 2.78 45.425 3.16 ; 
            RECT 45.24 2.78 45.4 3.79 ; 
            RECT 45.36 2.34 45.79 2.55 ; 
            RECT 45.505 13.1 45.715 13.48 ; 
            RECT 45.53 12.47 45.69 13.48 ; 
            RECT 45.725 3.37 45.935 3.75 ; 
            RECT 45.75 3.33 45.91 3.79 ; 
            RECT 45.785 13.685 45.945 14.31 ; 
            RECT 45.87 4.57 46.3 4.78 ; 
            RECT 46.015 13.1 46.225 13.48 ; 
            RECT 46.04 12.47 46.2 13.48 ; 
            RECT 46.16 13.71 46.59 13.92 ; 
            RECT 46.235 3.96 46.445 4.34 ; 
            RECT 46.26 3.33 46.42 4.34 ; 
            RECT 46.515 1.95 46.675 2.575 ; 
            RECT 46.525 12.51 46.735 12.89 ; 
            RECT 46.55 12.47 46.71 12.93 ; 
            RECT 46.67 11.48 47.1 11.69 ; 
            RECT 46.745 3.96 46.955 4.34 ; 
            RECT 46.77 3.33 46.93 4.34 ; 
            RECT 47.035 11.92 47.245 12.3 ; 
            RECT 47.06 11.92 47.22 12.93 ; 
            RECT 47.235 2.11 47.495 5.015 ; 
            RECT 47.315 13.685 47.475 14.31 ; 
            RECT 47.545 11.92 47.755 12.3 ; 
            RECT 47.57 11.92 47.73 12.93 ; 
            RECT 48.035 11.245 48.295 14.15 ; 
            RECT 49.815 1.85 53.14 2.11 ; 
            RECT 49.815 2.11 50.075 5.015 ; 
            RECT 49.815 5.015 53.14 5.275 ; 
            RECT 50.35 2.78 50.56 3.16 ; 
            RECT 50.375 2.78 50.535 3.79 ; 
            RECT 50.615 10.985 53.94 11.245 ; 
            RECT 50.615 11.245 50.875 14.15 ; 
            RECT 50.615 14.15 53.94 14.41 ; 
            RECT 50.63 1.95 50.79 2.575 ; 
            RECT 50.86 2.78 51.07 3.16 ; 
            RECT 50.885 2.78 51.045 3.79 ; 
            RECT 51.005 4.57 51.435 4.78 ; 
            RECT 51.15 13.1 51.36 13.48 ; 
            RECT 51.175 12.47 51.335 13.48 ; 
            RECT 51.37 3.37 51.58 3.75 ; 
            RECT 51.395 3.33 51.555 3.79 ; 
            RECT 51.43 13.685 51.59 14.31 ; 
            RECT 51.515 2.34 51.945 2.55 ; 
            RECT 51.66 13.1 51.87 13.48 ; 
            RECT 51.685 12.47 51.845 13.48 ; 
            RECT 51.805 11.48 52.235 11.69 ; 
            RECT 51.88 3.96 52.09 4.34 ; 
            RECT 51.905 3.33 52.065 4.34 ; 
            RECT 52.16 1.95 52.32 2.575 ; 
            RECT 52.17 12.51 52.38 12.89 ; 
            RECT 52.195 12.47 52.355 12.93 ; 
            RECT 52.315 13.71 52.745 13.92 ; 
            RECT 52.39 3.96 52.6 4.34 ; 
            RECT 52.415 3.33 52.575 4.34 ; 
            RECT 52.68 11.92 52.89 12.3 ; 
            RECT 52.705 11.92 52.865 12.93 ; 
            RECT 52.88 2.11 53.14 5.015 ; 
            RECT 52.96 13.685 53.12 14.31 ; 
            RECT 53.19 11.92 53.4 12.3 ; 
            RECT 53.215 11.92 53.375 12.93 ; 
            RECT 53.68 11.245 53.94 14.15 ; 
        LAYER Metal2 ;
            RECT 1.035 3.37 3.92 3.75 ; 
            RECT 1.185 1.88 1.915 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.5 2.78 3.92 3.16 ; 
            RECT 1.5 3.96 3.92 4.34 ; 
            RECT 1.835 12.51 4.72 12.89 ; 
            RECT 1.985 14.18 2.715 14.38 ; 
            RECT 2.05 2.78 2.35 3.16 ; 
            RECT 2.2 14.18 2.5 14.38 ; 
            RECT 2.3 11.92 4.72 12.3 ; 
            RECT 2.3 11.92 5.02 12.3 ; 
            RECT 2.3 13.1 4.72 13.48 ; 
            RECT 2.345 4.575 3.075 4.775 ; 
            RECT 2.56 4.575 2.86 4.775 ; 
            RECT 3.145 11.485 3.875 11.685 ; 
            RECT 3.15 3.96 3.45 4.34 ; 
            RECT 3.36 11.485 3.66 11.685 ; 
            RECT 3.95 13.1 4.25 13.48 ; 
            RECT 4.67 11.92 4.97 12.3 ; 
            RECT 6.68 3.165 9.055 3.545 ; 
            RECT 6.83 2.09 7.56 2.29 ; 
            RECT 7.045 2.09 7.345 2.29 ; 
            RECT 7.145 3.785 9.055 4.165 ; 
            RECT 7.395 3.785 7.695 4.165 ; 
            RECT 7.48 13.715 9.855 14.095 ; 
            RECT 7.63 14.97 8.36 15.17 ; 
            RECT 7.735 4.575 8.465 4.775 ; 
            RECT 7.845 14.97 8.145 15.17 ; 
            RECT 7.945 12.095 9.855 12.475 ; 
            RECT 7.95 4.575 8.25 4.775 ; 
            RECT 8.535 11.485 9.265 11.685 ; 
            RECT 8.75 11.485 9.05 11.685 ; 
            RECT 9.295 12.095 9.595 12.475 ; 
            RECT 11.815 3.165 14.19 3.545 ; 
            RECT 11.965 2.09 12.695 2.29 ; 
            RECT 12.18 2.09 12.48 2.29 ; 
            RECT 12.28 3.785 14.19 4.165 ; 
            RECT 12.53 3.785 12.83 4.165 ; 
            RECT 12.615 13.715 14.99 14.095 ; 
            RECT 12.765 14.97 13.495 15.17 ; 
            RECT 12.87 4.575 13.6 4.775 ; 
            RECT 12.98 14.97 13.28 15.17 ; 
            RECT 13.08 12.095 14.99 12.475 ; 
            RECT 13.085 4.575 13.385 4.775 ; 
            RECT 13.67 11.485 14.4 11.685 ; 
            RECT 13.885 11.485 14.185 11.685 ; 
            RECT 14.43 12.095 14.73 12.475 ; 
            RECT 16.95 3.165 19.835 3.545 ; 
            RECT 17.1 2.09 17.83 2.29 ; 
            RECT 17.315 2.09 17.615 2.29 ; 
            RECT 17.415 3.785 19.835 4.165 ; 
            RECT 17.75 13.715 20.635 14.095 ; 
            RECT 17.9 14.97 18.63 15.17 ; 
            RECT 18.005 2.555 18.735 2.755 ; 
            RECT 18.115 14.97 18.415 15.17 ; 
            RECT 18.215 12.095 20.635 12.475 ; 
            RECT 18.215 12.095 21.235 12.475 ; 
            RECT 18.215 12.905 20.635 13.285 ; 
            RECT 18.22 2.555 18.52 2.755 ; 
            RECT 18.515 4.575 19.245 4.775 ; 
            RECT 18.73 4.575 19.03 4.775 ; 
            RECT 18.805 14.505 19.535 14.705 ; 
            RECT 18.805 14.505 20.435 14.705 ; 
            RECT 19.265 3.785 19.565 4.165 ; 
            RECT 19.315 11.485 20.045 11.685 ; 
            RECT 19.53 11.485 19.83 11.685 ; 
            RECT 20.085 14.505 20.385 14.705 ; 
            RECT 20.885 12.095 21.185 12.475 ; 
            RECT 22.745 2.47 23.475 2.67 ; 
            RECT 22.96 2.47 23.26 2.67 ; 
            RECT 23.06 3.37 24.97 3.75 ; 
            RECT 23.06 3.96 24.97 4.34 ; 
            RECT 23.06 3.96 25.57 4.34 ; 
            RECT 23.31 3.37 23.61 3.75 ; 
            RECT 23.545 13.59 24.275 13.79 ; 
            RECT 23.65 4.575 24.38 4.775 ; 
            RECT 23.76 13.59 24.06 13.79 ; 
            RECT 23.86 11.92 25.77 12.3 ; 
            RECT 23.86 11.92 26.37 12.3 ; 
            RECT 23.86 12.51 25.77 12.89 ; 
            RECT 23.865 4.575 24.165 4.775 ; 
            RECT 24.11 12.51 24.41 12.89 ; 
            RECT 24.45 11.485 25.18 11.685 ; 
            RECT 24.665 11.485 24.965 11.685 ; 
            RECT 25.22 3.96 25.52 4.34 ; 
            RECT 26.02 11.92 26.32 12.3 ; 
            RECT 27.73 2.78 30.615 3.16 ; 
            RECT 27.88 1.88 28.61 2.08 ; 
            RECT 28.095 1.88 28.395 2.08 ; 
            RECT 28.195 3.37 30.615 3.75 ; 
            RECT 28.195 3.96 30.615 4.34 ; 
            RECT 28.445 3.96 28.745 4.34 ; 
            RECT 28.53 13.1 31.415 13.48 ; 
            RECT 28.68 14.18 29.41 14.38 ; 
            RECT 28.785 2.345 29.515 2.545 ; 
            RECT 28.895 14.18 29.195 14.38 ; 
            RECT 28.995 11.92 31.415 12.3 ; 
            RECT 28.995 12.51 31.415 12.89 ; 
            RECT 29 2.345 29.3 2.545 ; 
            RECT 29.295 4.575 30.025 4.775 ; 
            RECT 29.51 4.575 29.81 4.775 ; 
            RECT 29.585 13.715 30.315 13.915 ; 
            RECT 29.8 13.715 30.1 13.915 ; 
            RECT 30.095 11.485 30.825 11.685 ; 
            RECT 30.31 11.485 30.61 11.685 ; 
            RECT 30.845 11.92 31.145 12.3 ; 
            RECT 33.375 3.37 36.26 3.75 ; 
            RECT 33.525 1.88 34.255 2.08 ; 
            RECT 33.74 1.88 34.04 2.08 ; 
            RECT 33.84 2.78 36.26 3.16 ; 
            RECT 33.84 3.96 36.26 4.34 ; 
            RECT 34.09 3.96 34.39 4.34 ; 
            RECT 34.175 12.51 37.06 12.89 ; 
            RECT 34.325 14.18 35.055 14.38 ; 
            RECT 34.43 4.575 35.16 4.775 ; 
            RECT 34.54 14.18 34.84 14.38 ; 
            RECT 34.64 11.92 37.06 12.3 ; 
            RECT 34.64 11.92 37.36 12.3 ; 
            RECT 34.64 13.1 37.06 13.48 ; 
            RECT 34.645 4.575 34.945 4.775 ; 
            RECT 34.94 2.345 35.67 2.545 ; 
            RECT 35.155 2.345 35.455 2.545 ; 
            RECT 35.23 11.485 35.96 11.685 ; 
            RECT 35.445 11.485 35.745 11.685 ; 
            RECT 35.69 2.78 35.99 3.16 ; 
            RECT 35.74 13.715 36.47 13.915 ; 
            RECT 35.955 13.715 36.255 13.915 ; 
            RECT 36.49 13.1 36.79 13.48 ; 
            RECT 37.01 11.92 37.31 12.3 ; 
            RECT 39.17 2.47 39.9 2.67 ; 
            RECT 39.385 2.47 39.685 2.67 ; 
            RECT 39.485 3.37 41.395 3.75 ; 
            RECT 39.485 3.96 41.395 4.34 ; 
            RECT 39.485 3.96 41.995 4.34 ; 
            RECT 39.735 3.37 40.035 3.75 ; 
            RECT 39.97 13.59 40.7 13.79 ; 
            RECT 40.075 4.575 40.805 4.775 ; 
            RECT 40.185 13.59 40.485 13.79 ; 
            RECT 40.285 11.92 42.195 12.3 ; 
            RECT 40.285 12.51 42.195 12.89 ; 
            RECT 40.29 4.575 40.59 4.775 ; 
            RECT 40.535 11.92 40.835 12.3 ; 
            RECT 40.875 11.485 41.605 11.685 ; 
            RECT 41.09 11.485 41.39 11.685 ; 
            RECT 41.635 12.51 41.935 12.89 ; 
            RECT 41.645 3.96 41.945 4.34 ; 
            RECT 44.155 2.78 47.04 3.16 ; 
            RECT 44.305 1.88 45.035 2.08 ; 
            RECT 44.52 1.88 44.82 2.08 ; 
            RECT 44.62 3.37 47.04 3.75 ; 
            RECT 44.62 3.96 47.04 4.34 ; 
            RECT 44.87 3.96 45.17 4.34 ; 
            RECT 44.955 13.1 47.84 13.48 ; 
            RECT 45.105 14.18 45.835 14.38 ; 
            RECT 45.21 2.345 45.94 2.545 ; 
            RECT 45.32 14.18 45.62 14.38 ; 
            RECT 45.42 11.92 47.84 12.3 ; 
            RECT 45.42 12.51 47.84 12.89 ; 
            RECT 45.425 2.345 45.725 2.545 ; 
            RECT 45.72 4.575 46.45 4.775 ; 
            RECT 45.935 4.575 46.235 4.775 ; 
            RECT 46.01 13.715 46.74 13.915 ; 
            RECT 46.225 13.715 46.525 13.915 ; 
            RECT 46.52 11.485 47.25 11.685 ; 
            RECT 46.735 11.485 47.035 11.685 ; 
            RECT 47.27 11.92 47.57 12.3 ; 
            RECT 49.8 3.37 52.685 3.75 ; 
            RECT 49.95 1.88 50.68 2.08 ; 
            RECT 50.165 1.88 50.465 2.08 ; 
            RECT 50.265 2.78 52.685 3.16 ; 
            RECT 50.265 3.96 52.685 4.34 ; 
            RECT 50.515 3.96 50.815 4.34 ; 
            RECT 50.6 12.51 53.485 12.89 ; 
            RECT 50.75 14.18 51.48 14.38 ; 
            RECT 50.855 4.575 51.585 4.775 ; 
            RECT 50.965 14.18 51.265 14.38 ; 
            RECT 51.065 11.92 53.485 12.3 ; 
            RECT 51.065 13.1 53.485 13.48 ; 
            RECT 51.065 13.1 53.785 13.48 ; 
            RECT 51.07 4.575 51.37 4.775 ; 
            RECT 51.365 2.345 52.095 2.545 ; 
            RECT 51.58 2.345 51.88 2.545 ; 
            RECT 51.655 11.485 52.385 11.685 ; 
            RECT 51.655 11.485 52.685 11.685 ; 
            RECT 51.815 11.92 52.115 12.3 ; 
            RECT 52.115 2.78 52.415 3.16 ; 
            RECT 52.165 13.715 52.895 13.915 ; 
            RECT 52.165 13.715 53.195 13.915 ; 
            RECT 52.335 11.485 52.635 11.685 ; 
            RECT 52.845 13.715 53.145 13.915 ; 
            RECT 53.435 13.1 53.735 13.48 ; 
        LAYER Metal3 ;
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.4 0 1.7 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 2.05 2.78 2.35 3.16 ; 
            RECT 2.05 2.78 2.35 6.375 ; 
            RECT 2.05 6.075 2.35 6.375 ; 
            RECT 2.2 14.18 2.5 14.38 ; 
            RECT 2.2 14.18 2.5 17.26 ; 
            RECT 2.2 16.06 2.5 17.26 ; 
            RECT 2.56 4.575 2.86 4.775 ; 
            RECT 2.56 4.575 2.86 7.575 ; 
            RECT 2.56 7.275 2.86 7.575 ; 
            RECT 3.15 3.96 3.45 4.34 ; 
            RECT 3.15 3.96 3.45 6.975 ; 
            RECT 3.15 6.675 3.45 6.975 ; 
            RECT 3.36 7.275 3.66 7.575 ; 
            RECT 3.36 7.275 3.66 11.685 ; 
            RECT 3.36 11.485 3.66 11.685 ; 
            RECT 3.95 6.075 4.25 6.375 ; 
            RECT 3.95 6.075 4.25 13.48 ; 
            RECT 3.95 13.1 4.25 13.48 ; 
            RECT 4.67 6.675 4.97 6.975 ; 
            RECT 4.67 6.675 4.97 12.3 ; 
            RECT 4.67 11.92 4.97 12.3 ; 
            RECT 7.045 0 7.345 1.2 ; 
            RECT 7.045 0 7.345 2.29 ; 
            RECT 7.045 2.09 7.345 2.29 ; 
            RECT 7.395 3.785 7.695 4.165 ; 
            RECT 7.395 3.785 7.695 8.175 ; 
            RECT 7.395 7.875 7.695 8.175 ; 
            RECT 7.845 14.97 8.145 15.17 ; 
            RECT 7.845 14.97 8.145 17.26 ; 
            RECT 7.845 16.06 8.145 17.26 ; 
            RECT 7.95 4.575 8.25 4.775 ; 
            RECT 7.95 4.575 8.25 6.975 ; 
            RECT 7.95 6.675 8.25 6.975 ; 
            RECT 8.75 6.675 9.05 6.975 ; 
            RECT 8.75 6.675 9.05 11.685 ; 
            RECT 8.75 11.485 9.05 11.685 ; 
            RECT 9.295 7.875 9.595 8.175 ; 
            RECT 9.295 7.875 9.595 12.475 ; 
            RECT 9.295 12.095 9.595 12.475 ; 
            RECT 12.18 0 12.48 1.2 ; 
            RECT 12.18 0 12.48 2.29 ; 
            RECT 12.18 2.09 12.48 2.29 ; 
            RECT 12.53 3.785 12.83 4.165 ; 
            RECT 12.53 3.785 12.83 8.775 ; 
            RECT 12.53 8.475 12.83 8.775 ; 
            RECT 12.98 14.97 13.28 15.17 ; 
            RECT 12.98 14.97 13.28 17.26 ; 
            RECT 12.98 16.06 13.28 17.26 ; 
            RECT 13.085 4.575 13.385 4.775 ; 
            RECT 13.085 4.575 13.385 8.175 ; 
            RECT 13.085 7.875 13.385 8.175 ; 
            RECT 13.885 7.875 14.185 8.175 ; 
            RECT 13.885 7.875 14.185 11.685 ; 
            RECT 13.885 11.485 14.185 11.685 ; 
            RECT 14.43 8.475 14.73 8.775 ; 
            RECT 14.43 8.475 14.73 12.475 ; 
            RECT 14.43 12.095 14.73 12.475 ; 
            RECT 17.315 0 17.615 1.2 ; 
            RECT 17.315 0 17.615 2.29 ; 
            RECT 17.315 2.09 17.615 2.29 ; 
            RECT 18.115 14.97 18.415 15.17 ; 
            RECT 18.115 14.97 18.415 17.26 ; 
            RECT 18.115 16.06 18.415 17.26 ; 
            RECT 18.22 2.555 18.52 2.755 ; 
            RECT 18.22 2.555 18.52 7.575 ; 
            RECT 18.22 7.275 18.52 7.575 ; 
            RECT 18.73 4.575 19.03 4.775 ; 
            RECT 18.73 4.575 19.03 8.775 ; 
            RECT 18.73 8.475 19.03 8.775 ; 
            RECT 19.265 3.785 19.565 4.165 ; 
            RECT 19.265 3.785 19.565 6.975 ; 
            RECT 19.265 6.675 19.565 6.975 ; 
            RECT 19.53 8.475 19.83 8.775 ; 
            RECT 19.53 8.475 19.83 11.685 ; 
            RECT 19.53 11.485 19.83 11.685 ; 
            RECT 20.085 7.275 20.385 7.575 ; 
            RECT 20.085 7.275 20.385 14.705 ; 
            RECT 20.085 14.505 20.385 14.705 ; 
            RECT 20.885 6.675 21.185 6.975 ; 
            RECT 20.885 6.675 21.185 12.475 ; 
            RECT 20.885 12.095 21.185 12.475 ; 
            RECT 22.96 0 23.26 1.2 ; 
            RECT 22.96 0 23.26 2.67 ; 
            RECT 22.96 2.47 23.26 2.67 ; 
            RECT 23.31 3.37 23.61 3.75 ; 
            RECT 23.31 3.37 23.61 8.175 ; 
            RECT 23.31 7.875 23.61 8.175 ; 
            RECT 23.76 13.59 24.06 13.79 ; 
            RECT 23.76 13.59 24.06 17.26 ; 
            RECT 23.76 16.06 24.06 17.26 ; 
            RECT 23.865 4.575 24.165 4.775 ; 
            RECT 23.865 4.575 24.165 7.575 ; 
            RECT 23.865 7.275 24.165 7.575 ; 
            RECT 24.11 7.875 24.41 8.175 ; 
            RECT 24.11 7.875 24.41 12.89 ; 
            RECT 24.11 12.51 24.41 12.89 ; 
            RECT 24.665 6.075 24.965 6.375 ; 
            RECT 24.665 6.075 24.965 11.685 ; 
            RECT 24.665 11.485 24.965 11.685 ; 
            RECT 25.22 3.96 25.52 4.34 ; 
            RECT 25.22 3.96 25.52 9.375 ; 
            RECT 25.22 9.075 25.52 9.375 ; 
            RECT 26.02 9.075 26.32 9.375 ; 
            RECT 26.02 9.075 26.32 12.3 ; 
            RECT 26.02 11.92 26.32 12.3 ; 
            RECT 28.095 0 28.395 1.2 ; 
            RECT 28.095 0 28.395 2.08 ; 
            RECT 28.095 1.88 28.395 2.08 ; 
            RECT 28.445 3.96 28.745 4.34 ; 
            RECT 28.445 3.96 28.745 9.375 ; 
            RECT 28.445 9.075 28.745 9.375 ; 
            RECT 28.895 14.18 29.195 14.38 ; 
            RECT 28.895 14.18 29.195 17.26 ; 
            RECT 28.895 16.06 29.195 17.26 ; 
            RECT 29 2.345 29.3 2.545 ; 
            RECT 29 2.345 29.3 6.975 ; 
            RECT 29 6.675 29.3 6.975 ; 
            RECT 29.51 4.575 29.81 4.775 ; 
            RECT 29.51 4.575 29.81 6.375 ; 
            RECT 29.51 6.075 29.81 6.375 ; 
            RECT 29.8 6.675 30.1 6.975 ; 
            RECT 29.8 6.675 30.1 13.915 ; 
            RECT 29.8 13.715 30.1 13.915 ; 
            RECT 30.31 7.275 30.61 7.575 ; 
            RECT 30.31 7.275 30.61 11.685 ; 
            RECT 30.31 11.485 30.61 11.685 ; 
            RECT 30.845 9.075 31.145 9.375 ; 
            RECT 30.845 9.075 31.145 12.3 ; 
            RECT 30.845 11.92 31.145 12.3 ; 
            RECT 33.74 0 34.04 1.2 ; 
            RECT 33.74 0 34.04 2.08 ; 
            RECT 33.74 1.88 34.04 2.08 ; 
            RECT 34.09 3.96 34.39 4.34 ; 
            RECT 34.09 3.96 34.39 8.175 ; 
            RECT 34.09 7.875 34.39 8.175 ; 
            RECT 34.54 14.18 34.84 14.38 ; 
            RECT 34.54 14.18 34.84 17.26 ; 
            RECT 34.54 16.06 34.84 17.26 ; 
            RECT 34.645 4.575 34.945 4.775 ; 
            RECT 34.645 4.575 34.945 9.375 ; 
            RECT 34.645 9.075 34.945 9.375 ; 
            RECT 35.155 2.345 35.455 2.545 ; 
            RECT 35.155 2.345 35.455 8.775 ; 
            RECT 35.155 8.475 35.455 8.775 ; 
            RECT 35.445 9.075 35.745 9.375 ; 
            RECT 35.445 9.075 35.745 11.685 ; 
            RECT 35.445 11.485 35.745 11.685 ; 
            RECT 35.69 2.78 35.99 3.16 ; 
            RECT 35.69 2.78 35.99 6.975 ; 
            RECT 35.69 6.675 35.99 6.975 ; 
            RECT 35.955 8.475 36.255 8.775 ; 
            RECT 35.955 8.475 36.255 13.915 ; 
            RECT 35.955 13.715 36.255 13.915 ; 
            RECT 36.49 6.675 36.79 6.975 ; 
            RECT 36.49 6.675 36.79 13.48 ; 
            RECT 36.49 13.1 36.79 13.48 ; 
            RECT 37.01 7.875 37.31 8.175 ; 
            RECT 37.01 7.875 37.31 12.3 ; 
            RECT 37.01 11.92 37.31 12.3 ; 
            RECT 39.385 0 39.685 1.2 ; 
            RECT 39.385 0 39.685 2.67 ; 
            RECT 39.385 2.47 39.685 2.67 ; 
            RECT 39.735 3.37 40.035 3.75 ; 
            RECT 39.735 3.37 40.035 9.975 ; 
            RECT 39.735 9.675 40.035 9.975 ; 
            RECT 40.185 13.59 40.485 13.79 ; 
            RECT 40.185 13.59 40.485 17.26 ; 
            RECT 40.185 16.06 40.485 17.26 ; 
            RECT 40.29 4.575 40.59 4.775 ; 
            RECT 40.29 4.575 40.59 7.575 ; 
            RECT 40.29 7.275 40.59 7.575 ; 
            RECT 40.535 8.475 40.835 8.775 ; 
            RECT 40.535 8.475 40.835 12.3 ; 
            RECT 40.535 11.92 40.835 12.3 ; 
            RECT 41.09 6.075 41.39 6.375 ; 
            RECT 41.09 6.075 41.39 11.685 ; 
            RECT 41.09 11.485 41.39 11.685 ; 
            RECT 41.635 9.675 41.935 9.975 ; 
            RECT 41.635 9.675 41.935 12.89 ; 
            RECT 41.635 12.51 41.935 12.89 ; 
            RECT 41.645 3.96 41.945 4.34 ; 
            RECT 41.645 3.96 41.945 8.775 ; 
            RECT 41.645 8.475 41.945 8.775 ; 
            RECT 44.52 0 44.82 1.2 ; 
            RECT 44.52 0 44.82 2.08 ; 
            RECT 44.52 1.88 44.82 2.08 ; 
            RECT 44.87 3.96 45.17 4.34 ; 
            RECT 44.87 3.96 45.17 8.775 ; 
            RECT 44.87 8.475 45.17 8.775 ; 
            RECT 45.32 14.18 45.62 14.38 ; 
            RECT 45.32 14.18 45.62 17.26 ; 
            RECT 45.32 16.06 45.62 17.26 ; 
            RECT 45.425 2.345 45.725 2.545 ; 
            RECT 45.425 2.345 45.725 8.175 ; 
            RECT 45.425 7.875 45.725 8.175 ; 
            RECT 45.935 4.575 46.235 4.775 ; 
            RECT 45.935 4.575 46.235 6.375 ; 
            RECT 45.935 6.075 46.235 6.375 ; 
            RECT 46.225 7.875 46.525 8.175 ; 
            RECT 46.225 7.875 46.525 13.915 ; 
            RECT 46.225 13.715 46.525 13.915 ; 
            RECT 46.735 7.275 47.035 7.575 ; 
            RECT 46.735 7.275 47.035 11.685 ; 
            RECT 46.735 11.485 47.035 11.685 ; 
            RECT 47.27 8.475 47.57 8.775 ; 
            RECT 47.27 8.475 47.57 12.3 ; 
            RECT 47.27 11.92 47.57 12.3 ; 
            RECT 50.165 0 50.465 1.2 ; 
            RECT 50.165 0 50.465 2.08 ; 
            RECT 50.165 1.88 50.465 2.08 ; 
            RECT 50.515 3.96 50.815 4.34 ; 
            RECT 50.515 3.96 50.815 9.375 ; 
            RECT 50.515 9.075 50.815 9.375 ; 
            RECT 50.965 14.18 51.265 14.38 ; 
            RECT 50.965 14.18 51.265 17.26 ; 
            RECT 50.965 16.06 51.265 17.26 ; 
            RECT 51.07 4.575 51.37 4.775 ; 
            RECT 51.07 4.575 51.37 6.975 ; 
            RECT 51.07 6.675 51.37 6.975 ; 
            RECT 51.58 2.345 51.88 2.545 ; 
            RECT 51.58 2.345 51.88 8.175 ; 
            RECT 51.58 7.875 51.88 8.175 ; 
            RECT 51.815 9.075 52.115 9.375 ; 
            RECT 51.815 9.075 52.115 12.3 ; 
            RECT 51.815 11.92 52.115 12.3 ; 
            RECT 52.115 2.78 52.415 3.16 ; 
            RECT 52.115 2.78 52.415 6.375 ; 
            RECT 52.115 6.075 52.415 6.375 ; 
            RECT 52.335 6.675 52.635 6.975 ; 
            RECT 52.335 6.675 52.635 11.685 ; 
            RECT 52.335 11.485 52.635 11.685 ; 
            RECT 52.845 7.875 53.145 8.175 ; 
            RECT 52.845 7.875 53.145 13.915 ; 
            RECT 52.845 13.715 53.145 13.915 ; 
            RECT 53.435 6.075 53.735 6.375 ; 
            RECT 53.435 6.075 53.735 13.48 ; 
            RECT 53.435 13.1 53.735 13.48 ; 
        LAYER Metal4 ;
            RECT 0 6.075 47.95 6.375 ; 
            RECT 1.4 0 1.7 1.2 ; 
            RECT 2.05 6.075 2.35 6.375 ; 
            RECT 2.2 16.06 2.5 17.26 ; 
            RECT 2.56 7.275 2.86 7.575 ; 
            RECT 3.15 6.675 3.45 6.975 ; 
            RECT 3.36 7.275 3.66 7.575 ; 
            RECT 3.95 6.075 4.25 6.375 ; 
            RECT 4.67 6.675 4.97 6.975 ; 
            RECT 5.645 7.875 15.9 8.175 ; 
            RECT 7.045 0 7.345 1.2 ; 
            RECT 7.395 7.875 7.695 8.175 ; 
            RECT 7.845 16.06 8.145 17.26 ; 
            RECT 7.95 6.675 8.25 6.975 ; 
            RECT 8.75 6.675 9.05 6.975 ; 
            RECT 9.295 7.875 9.595 8.175 ; 
            RECT 10.78 8.475 21.545 8.775 ; 
            RECT 12.18 0 12.48 1.2 ; 
            RECT 12.53 8.475 12.83 8.775 ; 
            RECT 12.98 16.06 13.28 17.26 ; 
            RECT 13.085 7.875 13.385 8.175 ; 
            RECT 13.885 7.875 14.185 8.175 ; 
            RECT 14.43 8.475 14.73 8.775 ; 
            RECT 17.315 0 17.615 1.2 ; 
            RECT 18.115 16.06 18.415 17.26 ; 
            RECT 18.22 7.275 18.52 7.575 ; 
            RECT 18.73 8.475 19.03 8.775 ; 
            RECT 19.265 6.675 19.565 6.975 ; 
            RECT 19.53 8.475 19.83 8.775 ; 
            RECT 20.085 7.275 20.385 7.575 ; 
            RECT 20.885 6.675 21.185 6.975 ; 
            RECT 21.56 9.075 37.46 9.375 ; 
            RECT 22.96 0 23.26 1.2 ; 
            RECT 23.31 7.875 23.61 8.175 ; 
            RECT 23.76 16.06 24.06 17.26 ; 
            RECT 23.865 7.275 24.165 7.575 ; 
            RECT 24.11 7.875 24.41 8.175 ; 
            RECT 24.665 6.075 24.965 6.375 ; 
            RECT 25.22 9.075 25.52 9.375 ; 
            RECT 26.02 9.075 26.32 9.375 ; 
            RECT 27.285 6.675 53.885 6.975 ; 
            RECT 28.095 0 28.395 1.2 ; 
            RECT 28.445 9.075 28.745 9.375 ; 
            RECT 28.895 16.06 29.195 17.26 ; 
            RECT 29 6.675 29.3 6.975 ; 
            RECT 29.51 6.075 29.81 6.375 ; 
            RECT 29.8 6.675 30.1 6.975 ; 
            RECT 30.31 7.275 30.61 7.575 ; 
            RECT 30.845 9.075 31.145 9.375 ; 
            RECT 32.34 7.875 54.395 8.175 ; 
            RECT 33.44 8.475 49.34 8.775 ; 
            RECT 33.74 0 34.04 1.2 ; 
            RECT 34.09 7.875 34.39 8.175 ; 
            RECT 34.54 16.06 34.84 17.26 ; 
            RECT 34.645 9.075 34.945 9.375 ; 
            RECT 35.155 8.475 35.455 8.775 ; 
            RECT 35.445 9.075 35.745 9.375 ; 
            RECT 35.69 6.675 35.99 6.975 ; 
            RECT 35.955 8.475 36.255 8.775 ; 
            RECT 36.49 6.675 36.79 6.975 ; 
            RECT 37.01 7.875 37.31 8.175 ; 
            RECT 39.385 0 39.685 1.2 ; 
            RECT 39.735 9.675 40.035 9.975 ; 
            RECT 40.185 16.06 40.485 17.26 ; 
            RECT 40.29 7.275 40.59 7.575 ; 
            RECT 40.535 8.475 40.835 8.775 ; 
            RECT 41.09 6.075 41.39 6.375 ; 
            RECT 41.635 9.675 41.935 9.975 ; 
            RECT 41.645 8.475 41.945 8.775 ; 
            RECT 44.52 0 44.82 1.2 ; 
            RECT 44.87 8.475 45.17 8.775 ; 
            RECT 45.32 16.06 45.62 17.26 ; 
            RECT 45.425 7.875 45.725 8.175 ; 
            RECT 45.935 6.075 46.235 6.375 ; 
            RECT 46.225 7.875 46.525 8.175 ; 
            RECT 46.735 7.275 47.035 7.575 ; 
            RECT 47.27 8.475 47.57 8.775 ; 
            RECT 50.165 0 50.465 1.2 ; 
            RECT 50.515 9.075 50.815 9.375 ; 
            RECT 50.965 16.06 51.265 17.26 ; 
            RECT 51.07 6.675 51.37 6.975 ; 
            RECT 51.58 7.875 51.88 8.175 ; 
            RECT 51.815 9.075 52.115 9.375 ; 
            RECT 52.115 6.075 52.415 6.375 ; 
            RECT 52.335 6.675 52.635 6.975 ; 
            RECT 52.845 7.875 53.145 8.175 ; 
            RECT 53.435 6.075 53.735 6.375 ; 
    END 
END pg_glitch 
END LIBRARY 

